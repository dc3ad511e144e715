"""Drive ratio check tests."""
import pytest

from edgetherm_hvgen.cells import Circuit, Device, registry
from edgetherm_hvgen.checks import drive
from edgetherm_hvgen.libread import parse

CIRCUITS = {name: circ for name, (circ, _) in registry().items()}


def finger_circuit(name: str, fingers: int) -> Circuit:
    """An inverter of FINGERS inv_1 fingers, as the generator would declare it."""
    return Circuit(cell=name, ports=("A", "VGND", "VNB", "VPB", "VPWR", "Y"),
                   devices=(Device("MN0", "nfet", "Y", "A", "VGND", "VNB", 0.75, 0.5, fingers),
                            Device("MP0", "pfet", "Y", "A", "VPWR", "VPB", 1.5, 0.5, fingers)),
                   function="!A", inputs=("A",), outputs=("Y",))


def liberty(caps: dict[str, float]) -> str:
    cells = "".join(f'cell ("edgetherm_hv__{c}") {{ pin ("A") {{ rise_capacitance : {v}; '
                    f'fall_capacitance : {v * 0.99}; }} }}\n' for c, v in caps.items())
    return f'library ("x") {{\n{cells}}}\n'


def rows_for(c4: float, c1: float = 0.0043):
    circuits = dict(CIRCUITS, inv_4t=finger_circuit("inv_4t", 4))
    return drive.check(parse(liberty({"inv_1": c1, "inv_4t": c4})), ["inv_4t"], circuits)


def test_gate_area_of_inv_1_by_hand():
    print("inv_1 gate area 0.75 x 0.5 + 1.5 x 0.5 um2")
    assert drive.gate_area(CIRCUITS["inv_1"], "A") == pytest.approx(1.125)
    assert drive.gate_area(finger_circuit("inv_4t", 4), "A") == pytest.approx(4.5)


@pytest.mark.parametrize("quotient, ok", [(0.8005, True), (0.7995, False), (1.2495, True), (1.2505, False)])
def test_just_past_each_end_of_the_band(quotient, ok):
    rows = rows_for(4 * 0.0043 * quotient)
    for r in rows:
        print(r.line())
    assert rows[0].ok is ok


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_four_fingers_read_as_eight_or_two_fail(factor):
    assert not any(r.ok for r in rows_for(4 * 0.0043 * factor))


@pytest.mark.parametrize("text, match", [
    ('library ("x") { cell ("edgetherm_hv__inv_1") { pin ("A") { rise_capacitance : 0.0043; '
     'fall_capacitance : 0.0043; } } }', "0 groups cell"),
    ('library ("x") { cell ("edgetherm_hv__inv_1") { pin ("A") { rise_capacitance : 0.0043; } } '
     'cell ("edgetherm_hv__inv_4t") { pin ("A") { rise_capacitance : 0.0172; fall_capacitance : 0.0172; } } }',
     "no numeric fall_capacitance"),
    ('library ("x") { cell ("edgetherm_hv__inv_1") { pin ("A") { rise_capacitance : 0; fall_capacitance : 0; } } '
     'cell ("edgetherm_hv__inv_4t") { pin ("A") { rise_capacitance : 0.0172; fall_capacitance : 0.0172; } } }',
     "not positive"),
])
def test_missing_or_garbled_entries_cannot_run(text, match):
    circuits = dict(CIRCUITS, inv_4t=finger_circuit("inv_4t", 4))
    with pytest.raises(drive.DriveError, match=match):
        drive.check(parse(text), ["inv_4t"], circuits)


def test_cell_unknown_to_the_generator_cannot_run():
    with pytest.raises(drive.DriveError, match="no cell nokit_inv_9"):
        drive.check(parse(liberty({"inv_1": 0.0043})), ["nokit_inv_9"], CIRCUITS)


def test_command_exits_2_on_a_missing_or_garbled_liberty(tmp_path, capsys):
    assert drive.main([str(tmp_path / "none.lib"), "buf_2"]) == 2
    bad = tmp_path / "bad.lib"
    bad.write_text('library ("x") { cell (( }')
    assert drive.main([str(bad), "buf_2"]) == 2
    assert "cannot run" in capsys.readouterr().err


def test_command_exits_1_on_a_failing_cell(tmp_path, capsys):
    path = tmp_path / "x.lib"
    path.write_text(liberty({"inv_1": 0.0043, "buf_2": 0.0086}))
    assert drive.main([str(path), "buf_2"]) == 1
    out = capsys.readouterr().out
    print(out)
    assert "buf_2 rise" in out and "FAIL" in out
