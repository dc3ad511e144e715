"""Ring cells: drawing, CDL, LEF pin layers, characterisation deck, Liberty and Verilog."""
import json
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from edgetherm_hvgen.cells import registry, ring
from edgetherm_hvgen.characterise.decks import DeckError, oscillator_deck
from edgetherm_hvgen.characterise.tables import no_output_tables, parse_no_output_log
from edgetherm_hvgen.characterise import CharacteriseError, spec_of
from edgetherm_hvgen.libread import parse
from edgetherm_hvgen.rules import load
from edgetherm_hvgen.write.cdl import cdl_text
from edgetherm_hvgen.write.lef import LefError, check_pin_layer, keep_pin_layer, strip_layers
from edgetherm_hvgen.write.liberty import liberty_text
from edgetherm_hvgen.write.verilog import verilog_text

R = load()
REG = registry()
CTAT, PTAT = REG["ro_ctat"][0], REG["ro_ptat"][0]
CORNER = "tt_025C_3v30"
from test_liberty import char_json  # noqa: E402


def region(c, layer):
    return kdb.Region(c.top.begin_shapes_rec(c.li(layer))).merged()


# drawing and CDL

@pytest.mark.parametrize("name", ["ro_ctat", "ro_ptat"])
def test_ring_devices_follow_the_declaration(name):
    circ, draw = REG[name]
    c = draw(R, name)
    gates = region(c, "poly") & region(c, "diff")
    widths = sorted(p.bbox().height() for p in gates.each())
    declared = sorted(round(d.w_um * 1000) for d in circ.devices for _ in range(d.m))
    stages = sum(1 for d in circ.devices if d.model == "nfet" and d.d.startswith("ring"))
    print(f"{name}: {c.sites} sites, {len(widths)} gates, {stages} stages")
    assert widths == declared
    assert stages == ring.STAGES and ring.STAGES % 2 == 1
    assert circ.kind == "ring" and circ.inputs == ("EN",) and circ.outputs == ("OUT",)


def test_only_ro_ptat_has_lvpwr_on_its_ring_and_a_shifter():
    ctat = cdl_text(R, CTAT, "edgetherm_hvgen/cells/ring.py")
    ptat = cdl_text(R, PTAT, "edgetherm_hvgen/cells/ring.py")
    print(ptat)
    assert ".subckt edgetherm_hv__ro_ctat EN VGND VNB VPB VPWR OUT\n" in ctat
    assert ".subckt edgetherm_hv__ro_ptat EN LVPWR VGND VNB VPB VPWR OUT\n" in ptat
    assert "LVPWR" not in ctat.split(".subckt")[1]
    ring_p = [d for d in PTAT.devices if d.model == "pfet" and d.d.startswith("ring")]
    assert ring_p and all(d.s == "LVPWR" and d.b == "VPB" for d in ring_p)
    shifter = [d for d in PTAT.devices if d.d.startswith("shifted")]
    assert sorted((d.model, d.g, d.s) for d in shifter) == [
        ("nfet", "ring7", "VGND"), ("nfet", "ring8", "VGND"), ("pfet", "shifted", "VPWR"), ("pfet", "shifted_b", "VPWR")]
    assert [d.g for d in PTAT.devices if d.d == "OUT"] == ["shifted", "shifted"]


def test_lvpwr_strip_stands_at_lvpwr_x_and_is_ro_ptat_s_only_met2():
    c = REG["ro_ptat"][1](R, "ro_ptat")
    strip = region(c, "met2")
    box = strip.bbox()
    print(f"ro_ptat: met2 {box}, via {region(c, 'via').bbox()}")
    assert strip.count() == 1 and strip.is_box()
    assert (box.left + box.right, box.bottom, box.top) == (2 * R.nm("lvpwr_x"), 0, R.nm("row_height"))
    assert region(REG["ro_ctat"][1](R, "ro_ctat"), "met2").is_empty()


def test_lef_keeps_lvpwr_on_its_strip_layer():
    assert strip_layers(PTAT, R) == {"LVPWR": "met2"}
    assert strip_layers(CTAT, R) == {}
    print(f"LVPWR use {PTAT.pin_use('LVPWR')}")
    assert PTAT.pin_use("LVPWR") == ("inout", "power")
    text = ("MACRO m\n  PIN LVPWR\n    PORT\n      LAYER li1 ;\n        RECT 0 0 1 1 ;\n      LAYER met2 ;\n"
            "        RECT 1 0 2 4 ;\n    END\n  END LVPWR\nEND m\nEND LIBRARY\n")
    with pytest.raises(LefError, match="not on met2 alone"):
        check_pin_layer(text, "m", "LVPWR", "met2")
    check_pin_layer(keep_pin_layer(text, "m", "LVPWR", "met2"), "m", "LVPWR", "met2")


# characterisation

def test_oscillator_deck_holds_lvpwr_and_one_leakage_state():
    spec = spec_of(PTAT, "edgetherm_hv__ro_ptat")
    print(spec.supplies)
    assert spec.kind == "ring" and spec.supplies == (("LVPWR", R.ring("lvpwr_v")),)
    text = oscillator_deck(spec.subckt, spec.ports, spec.inputs, "OUT", Path("/n.spice"), "/m.lib", "tt", 3.3, 25,
                           0.253e-9, spec.supplies)
    print(text)
    assert f"vin_lvpwr n_lvpwr 0 dc {R.ring('lvpwr_v'):g}" in text
    assert "xdut n_en n_lvpwr vgnd vgnd vpwr vpwr n_out edgetherm_hv__ro_ptat" in text
    assert text.count("\nop\n") == 1 and "fcharge n_charge 0 vin_en 1" in text


def test_oscillator_deck_refuses_an_unknown_port_or_two_inputs():
    spec = spec_of(PTAT, "edgetherm_hv__ro_ptat")
    with pytest.raises(DeckError, match="neither"):
        oscillator_deck(spec.subckt, spec.ports, spec.inputs, "OUT", Path("/n.spice"), "/m.lib", "tt", 3.3, 25,
                        0.253e-9)
    with pytest.raises(DeckError, match="one enable input"):
        oscillator_deck(spec.subckt, spec.ports, ("EN", "OUT"), "OUT", Path("/n.spice"), "/m.lib", "tt", 3.3, 25,
                        0.253e-9, spec.supplies)


def oscillator_log(cr=-1.357e-14, zr=-3.2e-19, cf=1.355e-14, zf=9.6e-19):
    return f"LEAK 0 i=-1.7e-11\nCAP 0 cr={cr} zr={zr} cf={cf} zf={zf}\nDONE\n"


def test_oscillator_log_gives_the_enable_capacitance_and_the_disabled_leakage():
    leak, runs = parse_no_output_log(oscillator_log(), 1, 1)
    pins, leakage = no_output_tables(("EN",), leak, runs, 3.3)
    print(pins, leakage)
    assert pins["EN"]["rise_capacitance_pf"] == pytest.approx(1.357e-14 / 3.3 * 1e12, rel=1e-5)
    assert leakage == [{"when": "!EN", "power_nw": pytest.approx(1.7e-11 * 3.3 * 1e9)}]


@pytest.mark.parametrize("share, fails", [(0.009, False), (0.011, True)])
def test_an_enable_charge_that_drifts_just_past_the_tail_limit_fails(share, fails):
    leak, runs = parse_no_output_log(oscillator_log(zr=1.357e-14 * share), 1, 1)
    if fails:
        with pytest.raises(CharacteriseError, match="has not settled"):
            no_output_tables(("EN",), leak, runs, 3.3)
    else:
        no_output_tables(("EN",), leak, runs, 3.3)


def test_a_garbled_oscillator_log_fails():
    with pytest.raises(CharacteriseError):
        parse_no_output_log(oscillator_log().replace("DONE\n", ""), 1, 1)
    with pytest.raises(CharacteriseError):
        parse_no_output_log(oscillator_log(cr="abc"), 1, 1)


# Liberty and Verilog

def ring_json(circ) -> dict:
    data = char_json(circ)
    data["arcs"] = []
    data["pins"] = {"EN": {"rise_capacitance_pf": 0.00411306, "fall_capacitance_pf": 0.0041067}}
    data["leakage"] = [{"when": "!EN", "power_nw": 0.0571006}]
    if "LVPWR" in circ.ports:
        data["supplies"] = {"LVPWR": 1.5}
    return data


@pytest.fixture
def build(tmp_path):
    (tmp_path / "char" / CORNER).mkdir(parents=True)
    (tmp_path / "lef").mkdir()
    inv = REG["inv_1"][0]
    for circ in (inv, CTAT, PTAT):
        name = f"edgetherm_hv__{circ.cell}"
        data = char_json(circ) if circ is inv else ring_json(circ)
        (tmp_path / "char" / CORNER / f"{name}.json").write_text(json.dumps(data))
        (tmp_path / "lef" / f"{name}.lef").write_text(f"MACRO {name}\n  SIZE 12.480 BY 4.070 ;\nEND {name}\n")
    return tmp_path


def test_liberty_ring_cell_has_its_enable_its_output_and_lvpwr(build):
    text = liberty_text(CORNER, [REG["inv_1"][0], CTAT, PTAT], build / "char", build / "lef")
    lib = parse(text)
    print("\n".join(line for line in text.splitlines() if "voltage_map" in line))
    assert 'voltage_map ("LVPWR", 1.5);' in text
    cell = lib.one("cell", "edgetherm_hv__ro_ptat")
    assert [g.name for g in cell.sub("pg_pin")] == ["LVPWR", "VGND", "VNB", "VPB", "VPWR"]
    out = cell.one("pin", "OUT")
    assert out.attrs["direction"] == "output" and "function" not in out.attrs and not out.groups
    assert float(cell.one("pin", "EN").attrs["rise_capacitance"]) == 0.00411306
    assert [(g.attrs["when"], float(g.attrs["value"])) for g in cell.sub("leakage_power")] == [("!EN", 0.0571006)]
    assert "LVPWR" not in liberty_text(CORNER, [REG["inv_1"][0], CTAT], build / "char", build / "lef")


@pytest.mark.parametrize("damage, match", [
    (lambda d: d.pop("supplies"), "no level of its low supply"),
    (lambda d: d.update(leakage=[{"when": "EN", "power_nw": 1.0}]), "one leakage state, disabled"),
    (lambda d: d["arcs"].append(char_json(REG["inv_1"][0])["arcs"][0]), "a ring has no arcs"),
])
def test_damaged_ring_characterisation_fails(build, damage, match):
    path = build / "char" / CORNER / "edgetherm_hv__ro_ptat.json"
    data = json.loads(path.read_text())
    damage(data)
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match=match):
        liberty_text(CORNER, [CTAT, PTAT], build / "char", build / "lef")


def test_ring_verilog_toggles_out_while_en_is_high(tmp_path):
    text = verilog_text(PTAT, None, "x.lib")
    print(text)
    assert f"parameter PERIOD = {R.ring('period_ro_ptat_ns'):g};" in text
    assert "  inout LVPWR," in text and "  input EN," in text and "  output OUT" in text
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is needed and missing")
    (tmp_path / "cell.v").write_text(text)
    (tmp_path / "tb.v").write_text(
        "`timescale 1ns / 1ps\nmodule tb;\n  reg en = 0;\n  wire out;\n  integer edges = 0;\n"
        "  edgetherm_hv__ro_ptat dut (.EN(en), .OUT(out));\n  always @(posedge out) edges = edges + 1;\n"
        "  initial begin\n    #100 en = 1;\n    #(10 * dut.PERIOD) en = 0;\n    #100 $display(\"EDGES %0d OUT %b\", edges, out);\n"
        "    $finish;\n  end\nendmodule\n")
    subprocess.run(["iverilog", "-o", str(tmp_path / "sim"), str(tmp_path / "tb.v"), str(tmp_path / "cell.v")],
                   check=True, timeout=60)
    out = subprocess.run(["vvp", str(tmp_path / "sim")], capture_output=True, text=True, timeout=60).stdout
    print(out)
    assert "EDGES 10 OUT 0" in out
