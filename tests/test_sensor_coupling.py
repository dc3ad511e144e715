"""V_SENSOR coupling table tests."""
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("coupling", ROOT / "flow" / "sensor_select" / "coupling.py")
coupling = importlib.util.module_from_spec(spec)
# dataclasses look the module up by name
sys.modules[spec.name] = coupling
spec.loader.exec_module(coupling)

TC = -2.0283
HEADER = """*SPEF "ieee 1481-1999"
*DESIGN "sensor_select"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 V_SENSOR
*2 q1_n
*3 sel[7]
*4 spine_q1
*5 frontend7
*6 nor_sel7

*PORTS
V_SENSOR I
"""
# V_SENSOR couples to q1_n through a node of its own and through a pin of the driver, in both orders,
# and to sel[7] through the pin of the frontend's select gate
LINE = """
*D_NET *1 0.0050
*CONN
*P V_SENSOR I
*I *5:V_SENSOR I *D edgetherm_hv__frontend_ss4
*CAP
1 V_SENSOR 0.0010
2 *5:V_SENSOR 0.0010
3 *5:V_SENSOR *2:4 0.0006
4 *4:X *5:V_SENSOR 0.0004
5 *6:Y V_SENSOR 0.0003
{extra}*RES
1 V_SENSOR *5:V_SENSOR 64.9
*END
"""
NETS = """
*D_NET *2 0.0030
*CONN
*I *4:X O *D edgetherm_hv__buf_8
*CAP
1 *2:4 0.0020
2 *5:V_SENSOR *2:4 0.0006
3 *4:X *5:V_SENSOR 0.0004
*RES
1 *4:X *2:4 10.0
*END

*D_NET *3 0.0010
*CONN
*I *6:Y O *D edgetherm_hv__a21oi_1
*CAP
1 *6:Y 0.0007
2 *6:Y V_SENSOR 0.0003
*END
"""


def spef(extra: str = "", nets: str = NETS) -> str:
    return HEADER + LINE.format(extra=extra) + nets


def test_coupling_is_summed_by_net_in_either_order():
    line = coupling.line_capacitance(spef())
    print(line)
    assert line.total_ff == pytest.approx(5.0)
    assert line.coupling_ff == pytest.approx({"q1_n": 1.0, "sel[7]": 0.3})
    assert line.supplies_ff == pytest.approx(3.7)
    assert line.inside_cells_ff == {}


def test_exposure_in_mv_and_c():
    found = coupling.exposure(coupling.line_capacitance(spef()), 1.0, TC)
    expected_mv = 1.3 * 3.3 * 1e3 / 1005.0
    print(f"exposure {found.mv:.4f} mV, {found.c:.4f} C")
    assert found.total_ff == pytest.approx(1005.0)
    assert found.mv == pytest.approx(expected_mv)
    assert found.c == pytest.approx(expected_mv / 2.0283)


def test_a_net_inside_a_cell_does_not_count():
    inside = "\n*D_NET frontend7/G 0.0004\n*CAP\n1 frontend7/G:1 0.0002\n2 frontend7/G:1 *5:V_SENSOR 0.0002\n*END\n"
    text = spef("6 *5:V_SENSOR frontend7/G:1 0.0002\n", NETS + inside)
    plain = coupling.line_capacitance(spef())
    line = coupling.line_capacitance(text)
    print(line.inside_cells_ff)
    assert line.inside_cells_ff == pytest.approx({"frontend7/G": 0.2})
    assert line.coupling_ff == plain.coupling_ff
    assert coupling.exposure(line, 1.0, TC).mv == pytest.approx(coupling.exposure(plain, 1.0, TC).mv)


def test_a_supply_does_not_count_as_a_routing_net():
    ground = "\n*D_NET VGND 0.0100\n*CAP\n1 VGND:1 0.0098\n2 VGND:1 V_SENSOR 0.0002\n*END\n"
    line = coupling.line_capacitance(spef("6 V_SENSOR VGND:1 0.0002\n", NETS + ground))
    assert "VGND" not in line.coupling_ff
    assert line.routing_ff == pytest.approx(1.3)


@pytest.mark.parametrize("values, expected", [
    ({"q1_n": 1.0, "sel[7]": 0.3}, ("q1_n", 1.0)),
    ({"sel[7]": 0.3, "q1_n": 1.0}, ("q1_n", 1.0)),
    ({"q1_n": 0.3, "sel[7]": -1.0}, ("sel[7]", -1.0)),
    ({"sel[7]": -1.0, "q1_n": 0.3}, ("sel[7]", -1.0)),
    ({"q1_n": 0.5, "sel[7]": 0.5}, ("q1_n", 0.5)),
])
def test_largest_picks_the_greatest_magnitude_in_either_order(values, expected):
    print(values, coupling.largest(values))
    assert coupling.largest(values) == expected


def test_no_coupling_has_no_largest():
    assert coupling.largest({}) is None


@pytest.mark.parametrize("old, new, says", [
    ("*SPEF", "SPEF", "no *SPEF header"),
    ("*C_UNIT 1 PF\n", "", "no *C_UNIT"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 QF", "unknown *C_UNIT"),
    ("3 *5:V_SENSOR *2:4 0.0006", "3 *5:V_SENSOR *2:4 0.0O06", "is not a number"),
    ("3 *5:V_SENSOR *2:4 0.0006", "3 *5:V_SENSOR *2:4 *3:1 0.0006", "capacitance line"),
    ("3 *5:V_SENSOR *2:4 0.0006", "3 *5:V_SENSOR *9:4 0.0006", "is on no net"),
    ("3 *5:V_SENSOR *2:4 0.0006", "3 *5:V_SENSOR V_SENSOR 0.0006", "does not join"),
    ("*D_NET *1 0.0050", "*D_NET *7 0.0050", "no *D_NET V_SENSOR"),
    ("1 V_SENSOR *5:V_SENSOR 64.9\n*END", "1 V_SENSOR *5:V_SENSOR 64.9\n", "*END lines"),
])
def test_garbled_spef_fails(old, new, says):
    text = spef()
    assert old in text
    with pytest.raises(coupling.SpefError, match=says.replace("*", r"\*")):
        coupling.line_capacitance(text.replace(old, new, 1))


def test_main_writes_the_tables_and_judges_both_routings(tmp_path, capsys):
    shielded = tmp_path / "shielded.spef"
    unshielded = tmp_path / "unshielded.spef"
    shielded.write_text(spef().replace("0.0006", "0.0001"))
    unshielded.write_text(spef())
    out = tmp_path / "coupling.md"
    code = coupling.main(["--shielded", str(shielded), "--unshielded", str(unshielded), "--out", str(out)])
    printed = capsys.readouterr().out
    print(printed)
    assert code == 0
    assert out.read_text() in printed
    assert "| `q1_n` | 0.500 | 1.000 |" in out.read_text()


@pytest.mark.parametrize("shielded_scale, unshielded_scale, says", [
    (0.01, 0.01, "is under 0.1 C"),
    (1.0, 1.0, "is not under the unshielded"),
])
def test_main_fails_a_quiet_unshielded_line_or_a_shield_that_does_not_help(tmp_path, capsys, shielded_scale,
                                                                         unshielded_scale, says):
    paths = []
    for name, scale in (("shielded", shielded_scale), ("unshielded", unshielded_scale)):
        text = spef()
        for value in ("0.0006", "0.0004", "0.0003"):
            text = text.replace(value, f"{float(value) * scale:.6g}")
        paths.append(tmp_path / f"{name}.spef")
        paths[-1].write_text(text)
    code = coupling.main(["--shielded", str(paths[0]), "--unshielded", str(paths[1])])
    error = capsys.readouterr().err
    print(error)
    assert code == 1 and says in error


def test_main_fails_a_missing_spef(tmp_path, capsys):
    present = tmp_path / "present.spef"
    present.write_text(spef())
    code = coupling.main(["--shielded", str(present), "--unshielded", str(tmp_path / "absent.spef")])
    error = capsys.readouterr().err
    print(error)
    assert code == 2 and "no SPEF" in error


def test_main_fails_a_garbled_spef_and_names_it(tmp_path, capsys):
    present = tmp_path / "present.spef"
    present.write_text(spef())
    garbled = tmp_path / "garbled.spef"
    garbled.write_text(spef()[:-20])
    code = coupling.main(["--shielded", str(garbled), "--unshielded", str(present)])
    error = capsys.readouterr().err
    print(error)
    assert code == 2 and "garbled.spef" in error
