"""Block GDS with drawn pin metal."""
import importlib.util
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("pin_metal", ROOT / "flow" / "sensor_select" / "pin_metal.py")
pins = importlib.util.module_from_spec(spec)
sys.modules[spec.name] = pins
spec.loader.exec_module(pins)


def block(path, with_pin=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sensor_select")
    top.shapes(layout.layer(69, 20)).insert(db.Box(570, 340, 710, 10000))
    if with_pin:
        top.shapes(layout.layer(69, 16)).insert(db.Box(570, 0, 710, 485))
    top.shapes(layout.layer(69, 5)).insert(db.Text("A[2]", 640, 242))
    layout.write(str(path))


def test_a_pin_past_its_wire_is_drawn_on_its_metal(tmp_path):
    block(tmp_path / "in.gds")
    assert pins.mend(tmp_path / "in.gds", tmp_path / "out.gds") == 1
    layout = db.Layout()
    layout.read(str(tmp_path / "out.gds"))
    metal = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(69, 20))).merged()
    print(metal)
    assert metal.interacting(db.Region(db.Box(639, 241, 641, 243))).count() == 1
    assert metal.count() == 1


def test_a_block_with_no_pin_or_no_file_fails(tmp_path):
    block(tmp_path / "in.gds", with_pin=False)
    with pytest.raises(pins.PinError, match="no pin shape"):
        pins.mend(tmp_path / "in.gds", tmp_path / "out.gds")
    with pytest.raises(pins.PinError, match="no such file"):
        pins.mend(tmp_path / "none.gds", tmp_path / "out.gds")
