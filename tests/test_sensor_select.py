"""Sensor select decoder tests."""
import re
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from cases.select_sim import faulted, simulate
from edgetherm_hvgen.write import block_spice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "flow" / "sensor_select" / "sensor_select.v"
LIBRARY = tomllib.loads((ROOT / "signoff" / "edgetherm_hv.toml").read_text())["library"]["cells"]
# the flow places tap_1 and fill_1, so the netlist holds every other row cell
PLACED_BY_FLOW = {"edgetherm_hv__tap_1", "edgetherm_hv__fill_1"}
CELLS = [cell.removeprefix("edgetherm_hv__") for cell in LIBRARY if cell not in PLACED_BY_FLOW]
# the testbench checks the ring pair too
MACROS = ("RINGS",)


def instances() -> Counter:
    return Counter(re.findall(r"^\s*(edgetherm_hv__\w+)\s+\w+\s*\(", NETLIST.read_text(), re.M))


def test_decoder_and_rings_meet_their_tables(tmp_path):
    run = simulate("sensor_select", NETLIST, CELLS, tmp_path, MACROS)
    assert run.returncode == 0
    assert "select decoder: 16 vectors, 0 failed" in run.stdout
    assert "ring pair: 3 checks, 0 failed" in run.stdout


@pytest.mark.parametrize("edits, failures", [
    # two select outputs swapped
    ([("B1(q0_n), .Y(sel[0])", "B1(q0_n), .Y(sel[1])"), ("p1_n), .A2(tie_hi), .B1(q0_n), .Y(sel[1])",
                                                          "p1_n), .A2(tie_hi), .B1(q0_n), .Y(sel[0])")], 2),
    # one select gate tied low instead of high
    ([("p1_n), .A2(tie_hi), .B1(q1_n)", "p1_n), .A2(tie_lo), .B1(q1_n)")], 3),
    # enable left out of the upper half
    ([("nand_q1 (.A(en_buf)", "nand_q1 (.A(a2_buf)")], 4),
    # the upper spine inverted
    ([("edgetherm_hv__buf_8 spine_q1 (.A(q1_pre), .X(q1_n))", "edgetherm_hv__inv_4 spine_q1 (.A(q1_pre), .Y(q1_n))")],
     16),
])
def test_faulted_decoder_fails(tmp_path, edits, failures):
    run = simulate("sensor_select", faulted(NETLIST, tmp_path, *edits), CELLS, tmp_path, MACROS)
    assert run.returncode != 0
    assert run.stdout.count("FAIL EN=") == failures


@pytest.mark.parametrize("edits, failures, says", [
    # the rings enabled by the decoder's enable, which stays high after the sweep
    ([("ring_ctat (.EN(RING_EN)", "ring_ctat (.EN(en_buf)"), ("ring_ptat (.EN(RING_EN)", "ring_ptat (.EN(en_buf)")],
     2, ["FAIL RING_EN=0 F_CTAT=1", "1 ns after the fall"]),
    # the outputs swapped
    ([(".OUT(F_CTAT)", ".OUT(F_PTAT_SWAPPED)"), (".OUT(F_PTAT)", ".OUT(F_CTAT)"), ("F_PTAT_SWAPPED", "F_PTAT")],
     1, ["FAIL RING_EN=1"]),
    # ro_ptat never enabled
    ([("ring_ptat (.EN(RING_EN)", "ring_ptat (.EN(tie_lo)")], 1, ["FAIL RING_EN=1"]),
])
def test_faulted_rings_fail(tmp_path, edits, failures, says):
    run = simulate("sensor_select", faulted(NETLIST, tmp_path, *edits), CELLS, tmp_path, MACROS)
    assert run.returncode != 0
    assert "select decoder: 16 vectors, 0 failed" in run.stdout
    assert f"ring pair: {failures} of 3 checks failed" in run.stdout + run.stderr
    for line in says:
        assert line in run.stdout


def test_missing_netlist_fails(tmp_path):
    assert simulate("sensor_select", tmp_path / "absent.v", CELLS, tmp_path, MACROS).returncode != 0


def test_netlist_uses_every_row_cell_but_tap_and_filler():
    used = instances()
    print("sensor_select cells:", dict(sorted(used.items())))
    assert set(used) == set(LIBRARY) - PLACED_BY_FLOW
    assert used["edgetherm_hv__frontend_ss16"] == 6 and used["edgetherm_hv__frontend_ss4"] == 2
    assert used["edgetherm_hv__ro_ctat"] == 1 and used["edgetherm_hv__ro_ptat"] == 1


def test_netlist_ties_through_conb_alone():
    text = NETLIST.read_text()
    assert "1'b" not in text
    assert len(re.findall(r"\.A2\(tie_hi\)", text)) == 8


def test_schematic_connects_every_pin_by_name():
    text = block_spice.block_spice(NETLIST.read_text(), block_spice.read_cdl(ROOT / "views" / "cdl"))
    block = text.split(".ends")[0]
    lines = {w[0]: w[1:] for w in (line.split() for line in block.splitlines()) if w and w[0].startswith("X")}
    print(lines["Xtie"], lines["Xnor_sel7"], lines["Xring_ctat"], lines["Xring_ptat"])
    assert len(lines) == sum(instances().values())
    assert lines["Xtie"][-1] == "edgetherm_hv__conb_1" and {"tie_hi", "tie_lo"} <= set(lines["Xtie"])
    assert ".subckt sensor_select A[2] A[1] A[0] EN V_SENSOR RING_EN F_CTAT F_PTAT VPWR VGND LVPWR\n" in text
    # CDL order EN LVPWR VGND VNB VPB VPWR OUT, and ro_ctat's without LVPWR
    assert lines["Xring_ptat"] == ["RING_EN", "LVPWR", "VGND", "VGND", "VPWR", "VPWR", "F_PTAT",
                                   "edgetherm_hv__ro_ptat"]
    assert lines["Xring_ctat"] == ["RING_EN", "VGND", "VGND", "VPWR", "VPWR", "F_CTAT", "edgetherm_hv__ro_ctat"]
    assert sum("LVPWR" in pins for pins in lines.values()) == 1
