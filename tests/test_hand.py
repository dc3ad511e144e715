"""Hand check comparisons."""
import importlib.util
import math
from pathlib import Path

import pytest

from edgetherm_hvgen.checks import hand
from edgetherm_hvgen.checks.hand import CAP_BAND, FIGURES, HandError

CASES = Path(__file__).resolve().parent / "cases"
LIB = CASES / "hand_inv_1.lib"
CELL = "edgetherm_hv__inv_1"
# the [3][3] entries of tests/cases/hand_inv_1.lib
LIBERTY = {"cell_rise": 0.177, "cell_fall": 0.143, "rise_transition": 0.142, "fall_transition": 0.127,
           "rise_power": 0.0425, "fall_power": -0.0069, "leakage_a0": 0.0118, "leakage_a1": 3.1e-05,
           "rise_capacitance": 0.0043, "fall_capacitance": 0.0042}
# hand values that pass against LIBERTY
HAND = dict(LIBERTY, rise_capacitance=0.0033, fall_capacitance=0.0033)
# every figure whose bound is a difference; the two capacitances are judged by their ratio
DIFFERENCES = [n for n, (kind, _) in FIGURES.items() if kind != "capacitance"]
TIMING_LOG = """Circuit: inv_1 delay, transitions and internal energy at one table point
RESULT cell_rise 0.176921
RESULT cell_fall 0.142923
RESULT rise_transition 0.141922
RESULT fall_transition 0.12675
RESULT rise_energy 0.0424719
RESULT fall_energy -0.00693139
RESULT y_after_fall 9.76669E-09
RESULT y_after_rise 3.3
"""
TIMING_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy",
                "y_after_fall", "y_after_rise")


def failed(rows) -> list[str]:
    return [r.name for r in rows if not r.ok]


def test_liberty_figures_are_read_at_the_specify_point():
    print("reading the hand-written Liberty at SPECIFY_POINT")
    lib = hand.load_liberty(LIB)
    assert hand.table_point(lib) == (0.25, 0.009)
    assert hand.liberty_figures(lib, CELL) == LIBERTY


def test_matching_values_pass():
    rows = hand.compare(HAND, LIBERTY)
    for r in rows:
        print(r.line())
    assert failed(rows) == []
    assert len(rows) == len(FIGURES) + len(hand.PAIRS)


@pytest.mark.parametrize("name", DIFFERENCES)
def test_just_past_each_bound_fails_on_both_sides(name):
    value = HAND[name]
    bound = hand.bound_of(name, value)
    print(f"{name}: hand {value}, bound {bound}")
    for sign in (1, -1):
        assert hand.judge(name, value, value + sign * bound * 0.999).ok
        assert not hand.judge(name, value, value + sign * bound * 1.001).ok


@pytest.mark.parametrize("value", [0.001, 0.5])
def test_delay_bound_is_two_ps_or_three_percent(value):
    # 0.001 ns lies under the 2 ps floor, and 0.5 ns above it, where 3 % rules
    bound = max(0.03 * value, 0.002)
    assert hand.bound_of("cell_rise", value) == pytest.approx(bound)
    assert hand.judge("cell_rise", value, value + bound * 0.999).ok
    assert not hand.judge("cell_rise", value, value - bound * 1.001).ok


@pytest.mark.parametrize("name", ["rise_capacitance", "fall_capacitance"])
def test_capacitance_band_edges(name):
    cox = HAND[name]
    lo, hi = CAP_BAND
    assert hand.judge(name, cox, cox * lo * 1.001).ok
    assert hand.judge(name, cox, cox * hi * 0.999).ok
    assert not hand.judge(name, cox, cox * lo * 0.999).ok
    assert not hand.judge(name, cox, cox * hi * 1.001).ok


def test_capacitance_band_is_narrower_than_a_factor_of_two():
    assert CAP_BAND[1] / CAP_BAND[0] < 2


@pytest.mark.parametrize("name", list(FIGURES))
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_liberty_doubled_or_halved_fails(name, factor):
    liberty = dict(LIBERTY, **{name: LIBERTY[name] * factor})
    assert failed(hand.compare(HAND, liberty)) == [name]


@pytest.mark.parametrize("pair", hand.PAIRS)
@pytest.mark.parametrize("order", ["first larger", "second larger"])
def test_swapped_rise_and_fall_fail(pair, order):
    a, b = pair
    values = dict(HAND)
    if (values[a] > values[b]) != (order == "first larger"):
        values[a], values[b] = values[b], values[a]
    swapped = dict(values, **{a: values[b], b: values[a]})
    print(f"{a} {values[a]}, {b} {values[b]}; Liberty swapped")
    assert failed(hand.compare(values, values)) == []
    assert set(failed(hand.compare(values, swapped))) == {a, b}


def test_rise_and_fall_too_close_to_tell_fails():
    close = dict(HAND, cell_fall=HAND["cell_rise"] * 0.99)
    assert failed(hand.compare(close, dict(LIBERTY, cell_fall=close["cell_fall"]))) == ["cell_rise/cell_fall"]


def test_zero_hand_value_fails():
    assert not hand.judge("leakage_a1", 0.0, 0.0).ok


@pytest.mark.parametrize("bad", [math.nan, math.inf, None])
def test_non_numbers_cannot_be_judged(bad):
    with pytest.raises(HandError):
        hand.judge("cell_rise", 0.1, bad)


def test_missing_figure_cannot_run():
    with pytest.raises(HandError, match="no Liberty value of fall_power"):
        hand.compare(HAND, {k: v for k, v in LIBERTY.items() if k != "fall_power"})
    with pytest.raises(HandError, match="no hand value of leakage_a1"):
        hand.compare({k: v for k, v in HAND.items() if k != "leakage_a1"}, LIBERTY)


def test_missing_liberty_cannot_run(tmp_path):
    with pytest.raises(HandError, match="no such Liberty"):
        hand.load_liberty(tmp_path / "none.lib")


def edited(tmp_path, old, new, count=1):
    text = LIB.read_text()
    assert old in text
    path = tmp_path / "x.lib"
    path.write_text(text.replace(old, new, count))
    return hand.load_liberty(path)


@pytest.mark.parametrize("old, new, match", [
    ('cell ("edgetherm_hv__inv_1")', 'cell ("edgetherm_hv__inv_2")', "0 groups cell"),
    ('related_pin : "A";\n        timing_sense', 'related_pin : "B";\n        timing_sense', "0 timing groups"),
    ('related_pin : "A";\n        rise_power', 'related_pin : "B";\n        rise_power', "0 internal_power"),
    ("fall_transition (", "fall_trans (", "0 groups fall_transition"),
    ('when : "A";', 'when : "!A";', "two leakage_power"),
    ("rise_capacitance : 0.0043;", "", "no numeric rise_capacitance"),
    ('pin ("Y")', 'pin ("Z")', "0 groups pin"),
])
def test_missing_cell_arc_or_figure_cannot_run(tmp_path, old, new, match):
    lib = edited(tmp_path, old, new)
    with pytest.raises(HandError, match=match):
        hand.liberty_figures(lib, CELL)


def test_table_on_another_grid_cannot_run(tmp_path):
    lib = edited(tmp_path, 'index_2("0.0005, 0.001, 0.003, 0.009");\n          values("0.01',
                 'index_2("0.0005, 0.001, 0.003, 0.01");\n          values("0.01')
    with pytest.raises(HandError, match="index_2 does not hold"):
        hand.liberty_figures(lib, CELL)


def test_small_template_cannot_run(tmp_path):
    lib = edited(tmp_path, 'index_1("0.02, 0.05, 0.1, 0.25");\n    index_2',
                 'index_1("0.02, 0.05, 0.1");\n    index_2')
    with pytest.raises(HandError, match="no point"):
        hand.table_point(lib)


def test_garbled_liberty_cannot_run(tmp_path):
    path = tmp_path / "x.lib"
    path.write_text(LIB.read_text().replace("cell_rise (", "cell_rise ((", 1))
    with pytest.raises(HandError):
        hand.load_liberty(path)


def test_results_are_read():
    found = hand.read_results(TIMING_LOG, TIMING_NAMES)
    assert found["cell_fall"] == 0.142923 and found["y_after_fall"] == 9.76669e-09


@pytest.mark.parametrize("old, new, match", [
    ("RESULT cell_rise 0.176921", "RESULT cell_rise ", "cannot read"),
    ("RESULT cell_rise 0.176921", "RESULT cell_rise 0.17x", "not a number"),
    ("RESULT cell_rise 0.176921", "RESULT cell_rise nan", "not finite"),
    ("RESULT cell_rise 0.176921", "RESULT cell_rise 0.1 0.2", "cannot read"),
    ("RESULT cell_rise 0.176921\n", "", "no result line for cell_rise"),
    ("RESULT cell_rise 0.176921", "RESULT cell_rise 0.176921\nRESULT cell_rise 0.18", "twice"),
    ("RESULT cell_rise 0.176921", "RESULT cell_rse 0.176921", "unexpected result"),
    ("RESULT y_after_rise 3.3", "Error: measure  rise_delay  trig(TARG) : out of interval\nRESULT y_after_rise 3.3",
     "ngspice reports"),
    ("RESULT y_after_rise 3.3", " meas tran rise_slew trig v(y) val=0.66 rise=1 failed!\nRESULT y_after_rise 3.3",
     "ngspice reports"),
])
def test_garbled_or_missing_result_line_cannot_run(old, new, match):
    assert old in TIMING_LOG
    with pytest.raises(HandError, match=match):
        hand.read_results(TIMING_LOG.replace(old, new), TIMING_NAMES)


def test_empty_log_cannot_run():
    with pytest.raises(HandError, match="no result line"):
        hand.read_results("", TIMING_NAMES)


def test_unsettled_output_cannot_run():
    found = hand.read_results(TIMING_LOG, TIMING_NAMES)
    hand.check_levels(found, 3.3, low=("y_after_fall",), high=("y_after_rise",))
    with pytest.raises(HandError, match="not settled at 0 V"):
        hand.check_levels(dict(found, y_after_fall=0.034), 3.3, low=("y_after_fall",), high=())
    with pytest.raises(HandError, match="not settled at 3.3 V"):
        hand.check_levels(dict(found, y_after_rise=3.26), 3.3, low=(), high=("y_after_rise",))


def test_gate_oxide_cap_from_the_model_bins():
    total, lines = hand.gate_oxide_cap(CASES / "hand_models.spice", CASES / "hand_inv_1.spice", CELL, "A")
    for line in lines:
        print(line)
    eps = 3.9 * hand.EPSILON_0
    want = (eps / 1.0e-8 * 0.75e-6 * 0.5e-6 + eps / 1.2e-8 * 1.5e-6 * 0.5e-6) * 1e12
    assert total == pytest.approx(want, rel=1e-9)
    assert "tn_model.1" in lines[0] and "tp_model.1" in lines[1]


@pytest.mark.parametrize("l_um, w_um, model", [(0.5, 0.75, "tn_model.1"), (0.6, 0.75, "tn_model.2"),
                                               (0.5, 1.0, "tn_model.3")])
def test_model_bin_edges(l_um, w_um, model):
    assert hand.model_oxide(CASES / "hand_models.spice", "tnfet", l_um, w_um)["model"] == model


def test_model_without_a_bin_or_device_cannot_run(tmp_path):
    with pytest.raises(HandError, match="0 bins"):
        hand.model_oxide(CASES / "hand_models.spice", "tnfet", 0.5, 8.0)
    with pytest.raises(HandError, match="no subckt"):
        hand.model_oxide(CASES / "hand_models.spice", "nokit_nfet", 0.5, 0.75)
    with pytest.raises(HandError, match="no such file"):
        hand.model_oxide(tmp_path / "none.spice", "tnfet", 0.5, 0.75)
    garbled = tmp_path / "models.spice"
    garbled.write_text((CASES / "hand_models.spice").read_text().replace("toxe = 1.0E-8", "toxe = {tox}"))
    with pytest.raises(HandError, match="no numeric toxe"):
        hand.model_oxide(garbled, "tnfet", 0.5, 0.75)


def test_netlist_reading():
    netlist = CASES / "hand_inv_1.spice"
    assert hand.subckt_ports(netlist, CELL) == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert hand.wire_caps(netlist, CELL, "A") == {"VGND": 5e-17, "Y": 1e-16}
    with pytest.raises(HandError, match="no device"):
        hand.gate_devices(netlist, CELL, "B")
    with pytest.raises(HandError, match="no subckt"):
        hand.subckt_ports(netlist, "edgetherm_hv__inv_2")


def load_script(path: Path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_runner_without_a_liberty_cannot_run(tmp_path, monkeypatch, capsys):
    run = load_script(CASES.parent.parent / "benches" / "hand" / "run.py")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert run.main(["--build", str(tmp_path)]) == 2
    assert "cannot run" in capsys.readouterr().err


def test_runner_without_pdk_root_cannot_run(tmp_path, monkeypatch, capsys):
    run = load_script(CASES.parent.parent / "benches" / "hand" / "run.py")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert run.main(["--build", str(tmp_path)]) == 2
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_runner_with_an_unknown_corner_cannot_run(tmp_path, monkeypatch):
    run = load_script(CASES.parent.parent / "benches" / "hand" / "run.py")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert run.main(["--build", str(tmp_path), "--corner", "nokit_corner"]) == 2


def test_garbled_table_index_cannot_run(tmp_path):
    lib = edited(tmp_path, 'index_1("0.02, 0.05, 0.1, 0.25");\n          index_2("0.0005, 0.001, 0.003, 0.009");\n'
                           '          values("0.01',
                 'index_1("0.02, 0.05, x, 0.25");\n          index_2("0.0005, 0.001, 0.003, 0.009");\n'
                 '          values("0.01')
    with pytest.raises(HandError, match="not a list of numbers"):
        hand.liberty_figures(lib, CELL)


# max_capacitance: the slowest input into the Liberty's limit and into the next load of the grid

def test_max_capacitance_point_is_read_with_the_next_load_and_the_top_slew():
    point = hand.max_capacitance_point(hand.load_liberty(LIB), CELL)
    print(f"max_capacitance point {point}")
    assert point == (0.003, 0.009, 0.25)


@pytest.mark.parametrize("old, new, match", [("max_capacitance : 0.003;", "max_capacitance : 0.004;", "not one load"),
                                             ("max_capacitance : 0.003;", "", "no numeric max_capacitance")])
def test_max_capacitance_off_the_grid_or_missing_cannot_run(tmp_path, old, new, match):
    path = tmp_path / "x.lib"
    path.write_text(LIB.read_text().replace(old, new))
    with pytest.raises(HandError, match=match):
        hand.max_capacitance_point(hand.load_liberty(path), CELL)


@pytest.mark.parametrize("at_limit, at_next, ok", [
    ((0.25, 0.1), (0.2501, 0.1), (True, True)),      # limit just within, next load just past
    ((0.2501, 0.1), (0.3, 0.1), (False, True)),      # limit just past, so the Liberty limit is too high
    ((0.1, 0.2), (0.1, 0.25), (True, False)),        # next load within, so the Liberty limit is too low
    ((0.1, 0.25), (0.1, 0.2501), (True, True)),      # the slower edge is the fall, in the other order
])
def test_max_capacitance_rows_just_past_each_limit(at_limit, at_next, ok):
    rows = hand.max_capacitance_rows(0.25, 0.003, 0.009, {0.003: at_limit, 0.009: at_next})
    for r in rows:
        print(r.line())
    assert tuple(r.ok for r in rows) == ok


def test_max_capacitance_at_the_top_load_judges_one_row():
    rows = hand.max_capacitance_rows(0.25, 0.009, None, {0.009: (0.2, 0.1)})
    assert [r.ok for r in rows] == [True]


def test_max_capacitance_without_a_hand_transition_cannot_run():
    with pytest.raises(HandError, match="no hand transition at 0.009"):
        hand.max_capacitance_rows(0.25, 0.003, 0.009, {0.003: (0.2, 0.1)})
