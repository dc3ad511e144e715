"""Central select decoder tests."""
from pathlib import Path

import pytest

from cases.select_sim import faulted, simulate

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "flow" / "central_select" / "central_select.v"
CELLS = ["inv_1", "buf_2", "a21oi_1", "frontend_ss16"]


def test_decoder_meets_its_table(tmp_path):
    run = simulate("central_select", NETLIST, CELLS, tmp_path)
    assert run.returncode == 0
    assert "select decoder: 16 vectors, 0 failed" in run.stdout


@pytest.mark.parametrize("old, new, failures", [
    # two frontends exchanged
    (".SEL(sel[0]), .V_SENSOR", ".SEL(sel[1]), .V_SENSOR", 2),
    # enable left out of the upper half
    (".B1(en_n), .Y(q1)", ".B1(a2_n), .Y(q1)", 4),
    # one predecode term inverted
    ("nor_p3 (.A1(a1_n), .A2(a1_n), .B1(a0_n)", "nor_p3 (.A1(a1_n), .A2(a1_n), .B1(a0_buf)", 4),
])
def test_faulted_decoder_fails(tmp_path, old, new, failures):
    run = simulate("central_select", faulted(NETLIST, tmp_path, (old, new)), CELLS, tmp_path)
    assert run.returncode != 0
    assert run.stdout.count("FAIL EN=") == failures


def test_missing_netlist_fails(tmp_path):
    assert simulate("central_select", tmp_path / "absent.v", CELLS, tmp_path).returncode != 0


def test_netlist_holds_no_constants():
    text = NETLIST.read_text()
    assert "1'b" not in text and "conb" not in text
