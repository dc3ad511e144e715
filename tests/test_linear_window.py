"""Frontend linear window: finding the window, the study's figures and its tables."""
import importlib.util
import math
import sys
from pathlib import Path

import pytest

from edgetherm_hvgen.analysis import window
from edgetherm_hvgen.analysis.window import DISCHARGE, NONLINEARITY, Row, WindowError, find, read_rows

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("linear_window", ROOT / "benches" / "linear_window.py")
study = importlib.util.module_from_spec(spec)
sys.modules[spec.name] = study
spec.loader.exec_module(study)
bench = study.bench

CORNERS = ("tt", "ss", "ff")
POINTS = (1.0, 10.0, 100.0, 1000.0)
LIMIT = 0.25
FALL = 3.0


def table(nonlinearity=None, decline=None, points=POINTS, corners=CORNERS + ("sf",), kind="frontend_ss16"):
    """Rows of one type with nonlinearity 0.15 C and a fall of 1.3 kT/q, except where NONLINEARITY or DECLINE
    name a (corner, t_sample) pair."""
    nonlinearity, decline = nonlinearity or {}, decline or {}
    return [Row(kind, c, t, -2.0, nonlinearity.get((c, t), 0.15), -2.0, 0.2, 100.0, decline.get((c, t), 1.3), 0.0,
                1.15, 0.2) for t in points for c in corners]


def window_of(rows, reference=10.0):
    w = find(rows, "frontend_ss16", CORNERS, LIMIT, FALL, reference)
    print(f"window {w.lower} to {w.upper}")
    return w


# finding the window

def test_a_sweep_with_no_crossing_leaves_both_ends_outside_the_sweep():
    w = window_of(table())
    assert (w.lower.inside_us, w.lower.outside_us, w.lower.in_sweep) == (1.0, None, False)
    assert (w.upper.inside_us, w.upper.outside_us, w.upper.in_sweep) == (1000.0, None, False)
    assert "finding, not a pass" in study.end_text(w, "upper")
    assert "below the sweep" in study.end_text(w, "lower")


def test_nonlinearity_just_past_the_limit_ends_the_window_above():
    w = window_of(table({("ff", 100.0): LIMIT + 0.001}))
    assert (w.upper.inside_us, w.upper.outside_us) == (10.0, 100.0)
    assert w.upper.misses == (window.Miss(NONLINEARITY, "ff", LIMIT + 0.001),)
    assert "between 10 us (inside) and 100 us" in study.end_text(w, "upper")


def test_nonlinearity_at_the_limit_is_inside():
    w = window_of(table({("ff", 100.0): LIMIT}))
    assert w.upper.outside_us is None


def test_nonlinearity_just_past_the_limit_ends_the_window_below():
    w = window_of(table({("tt", 1.0): LIMIT + 0.001}))
    assert (w.lower.inside_us, w.lower.outside_us) == (10.0, 1.0)
    assert w.lower.misses[0].cause == NONLINEARITY


def test_a_fall_just_past_its_limit_ends_the_window_below():
    w = window_of(table(decline={("ss", 1.0): FALL + 0.001}))
    assert (w.lower.inside_us, w.lower.outside_us) == (10.0, 1.0)
    assert w.lower.misses == (window.Miss(DISCHARGE, "ss", FALL + 0.001),)


def test_a_fall_at_its_limit_is_inside():
    assert window_of(table(decline={("ss", 1.0): FALL})).lower.outside_us is None


def test_a_fall_just_past_its_limit_ends_the_window_above():
    w = window_of(table(decline={("tt", 1000.0): FALL + 0.001}))
    assert (w.upper.inside_us, w.upper.outside_us) == (100.0, 1000.0)
    assert w.upper.misses[0].cause == DISCHARGE


@pytest.mark.parametrize("ss, ff, corner", [(0.30, 0.40, "ff"), (0.40, 0.30, "ss")])
def test_the_worst_corner_names_the_end_in_either_order(ss, ff, corner):
    w = window_of(table({("ss", 100.0): ss, ("ff", 100.0): ff}))
    assert w.upper.misses == (window.Miss(NONLINEARITY, corner, 0.40),)


@pytest.mark.parametrize("tt, ff, corner", [(3.5, 4.5, "ff"), (4.5, 3.5, "tt")])
def test_the_steepest_fall_names_the_end_in_either_order(tt, ff, corner):
    w = window_of(table(decline={("tt", 1.0): tt, ("ff", 1.0): ff}))
    assert w.lower.misses == (window.Miss(DISCHARGE, corner, 4.5),)


def test_both_causes_at_one_point_are_named_nonlinearity_first():
    w = window_of(table({("tt", 1000.0): 0.3}, {("ff", 1000.0): 3.2}))
    assert [m.cause for m in w.upper.misses] == [NONLINEARITY, DISCHARGE]


def test_a_check_corner_sets_no_end():
    w = window_of(table({("sf", 100.0): 0.9}, {("sf", 1.0): 9.0}))
    assert w.upper.outside_us is None and w.lower.outside_us is None


def test_the_nearest_miss_ends_the_window_not_a_farther_one():
    w = window_of(table({("ff", 100.0): 0.3, ("ff", 1000.0): 0.2}))
    assert (w.upper.inside_us, w.upper.outside_us) == (10.0, 100.0)


def test_the_bench_t_sample_outside_the_window_fails():
    with pytest.raises(WindowError, match="lies outside the window"):
        window_of(table({("ss", 10.0): 0.26}))


def test_a_reference_missing_from_the_sweep_fails():
    with pytest.raises(WindowError, match="no point at the bench's t_sample 20 us"):
        window_of(table(), reference=20.0)


def test_a_missing_corner_fails():
    rows = [r for r in table() if not (r.corner == "ff" and r.t_sample_us == 100.0)]
    with pytest.raises(WindowError, match="no row of ff at 100 us"):
        window_of(rows)


def test_no_rows_of_the_type_fail():
    with pytest.raises(WindowError, match="no rows of frontend_ss16"):
        window_of(table(kind="frontend_ss4"))


# the table

def test_the_table_reads_back_what_the_study_wrote(tmp_path):
    rows = table({("ff", 100.0): 0.31})
    study.write_rows(tmp_path / "points.csv", rows)
    back = read_rows(tmp_path / "points.csv")
    assert len(back) == len(rows)
    assert back[2 * 4 + 2].nonlinearity_c == pytest.approx(0.31)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(WindowError, match="no such file"):
        read_rows(tmp_path / "points.csv")


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace(",0.150000,", ",0.1x5,", 1), "is not a number"),
    (lambda t: t.replace(",0.150000,", ",nan,", 1), "is nan"),
    (lambda t: t.replace("nonlinearity_c", "bow_c"), "no column nonlinearity_c"),
    (lambda t: t.rstrip("\n") + "\nfrontend_ss16,tt,1\n", "does not have"),
    (lambda t: t + t.splitlines()[1] + "\n", "twice"),
    (lambda t: t.splitlines()[0] + "\n", "no rows"),
    (lambda t: t.replace("frontend_ss16,tt,1,", "frontend_ss16,tt,-1,", 1), "not positive"),
])
def test_a_garbled_table_fails(tmp_path, change, message):
    path = tmp_path / "points.csv"
    study.write_rows(path, table())
    path.write_text(change(path.read_text()))
    with pytest.raises(WindowError, match=message):
        read_rows(path)


# the study's figures

def point(temp, vsample, vearly=None, current=0.2):
    return bench.Point(temp, vsample, current, current, current, temp, vearly)


def test_the_fall_is_n_kt_per_e_fold():
    # a subthreshold discharge of slope factor 1.3 falls 1.3 kT/q ln(1/0.9) from 0.9 t_sample to t_sample
    kt = 8.617333e-5 * (27 + 273.15)
    p = point(27.0, 1.0, 1.0 + 1.3 * kt * math.log(1 / 0.9))
    assert study.decline_kt(p) == pytest.approx(1.3, rel=1e-6)


def test_a_point_with_no_early_read_fails():
    with pytest.raises(study.StudyError, match="no early read"):
        study.decline_kt(point(27.0, 1.0))


def corner_run(slope_mv, v27=1.15, curve=0.0, fall=1.3):
    """V_SENSOR at the bench's temperatures with SLOPE_MV and a bow of CURVE volts at the middle."""
    kt = lambda t: 8.617333e-5 * (t + 273.15)  # noqa: E731
    pts = {}
    for t in bench.TEMPS:
        v = v27 + slope_mv * 1e-3 * (t - 27) + curve * (1 - ((t - 50) / 50) ** 2)
        pts[float(t)] = point(float(t), v, v + fall * kt(t) * math.log(1 / 0.9))
    return pts


def test_each_corner_is_trimmed_with_the_tt_slope():
    runs = {study.Job("frontend_ss16", "tt", 10.0): corner_run(-2.0),
            study.Job("frontend_ss16", "ss", 10.0): corner_run(-2.02)}
    rows = {r.corner: r for r in study.reduce(runs, ("tt", "ss"))}
    assert rows["ss"].tc_mv_per_c == pytest.approx(-2.0)
    # ss's 1 % steeper slope reads 1 % of 73 C wrong at 100 C, with the tt slope as the TC
    assert rows["ss"].residual_c == pytest.approx(73 * 0.01, rel=1e-3)
    assert rows["ss"].residual_temp_c == 100.0
    assert rows["tt"].residual_c == pytest.approx(0.0, abs=1e-9)
    assert rows["ss"].decline_kt == pytest.approx(1.3, rel=1e-6)


def test_the_nonlinearity_is_the_bow_over_the_slope():
    runs = {study.Job("frontend_ss4", "tt", 10.0): corner_run(-2.0, curve=0.5e-3)}
    (row,) = study.reduce(runs, ("tt",))
    # a parabola of 0.5 mV bows 0.5 mV from its chord, and about 2/3 of that from the least-squares line
    assert 0.1 < row.nonlinearity_c < 0.25


def test_a_type_with_no_tt_run_fails():
    with pytest.raises(study.StudyError, match="no tt run"):
        study.reduce({study.Job("frontend_ss16", "ss", 10.0): corner_run(-2.0)}, ("tt", "ss"))


def test_the_limits_file_gives_the_sign_off_corners_and_the_limit():
    corners, limit = study.signoff_corners()
    assert corners == ("tt", "ss", "ff")
    assert limit == 0.25


@pytest.mark.parametrize("text, message", [
    ("[[corner]]\nname = 'x'\n", "no corner with a process"),
    ("[[corner]]\nprocess = 'tt'\n", "no single nonlinearity_c"),
    ("[[corner]\n", "Expected"),
])
def test_a_garbled_limits_file_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(study.StudyError, match=message):
        study.signoff_corners(path)


def test_the_sweep_has_three_points_a_decade_from_1_us_to_10_ms():
    points = study.SWEEP_US
    assert points[0] <= 1.0 and points[-1] >= 10000.0 and 10.0 in points
    assert all(b / a <= 10 ** (1 / 3) * 1.001 for a, b in zip(points, points[1:]))


# the bench deck's early read

def setup():
    return bench.Setup("edgetherm_hv__frontend_ss16", 3.3, 215.4e-6, 1e-12, 0.84, 0.5, -2.0283e-3)


def test_the_early_read_lies_at_nine_tenths_of_t_sample():
    text = bench.deck(setup(), Path("h.spice"), Path("n.spice"), ["SEL", "V_SENSOR", "VPWR", "VGND"], "tt",
                      early=0.9)
    assert "meas tran fe_early find v(vsensor) at=0.00019486" in text
    assert "fe_temp fe_early" in text


def test_the_bench_deck_has_no_early_read():
    text = bench.deck(setup(), Path("h.spice"), Path("n.spice"), ["SEL", "V_SENSOR", "VPWR", "VGND"], "tt")
    assert "fe_early" not in text


@pytest.mark.parametrize("early", [0.0, 1.0, 1.2])
def test_an_early_read_outside_the_discharge_fails(early):
    with pytest.raises(bench.BenchError, match="inside the discharge"):
        bench.deck(setup(), Path("h"), Path("n"), ["SEL", "V_SENSOR", "VPWR", "VGND"], "tt", early=early)


def log(early=True, temps=(27,)):
    lines = []
    for t in temps:
        lines += [f"POINT {t}", "fe_vsample = 1.1", "fe_current = 2e-13", "fe_first = 2e-13", "fe_second = 2e-13",
                  f"fe_temp = {t}"] + (["fe_early = 1.104"] if early else []) + ["ENDPOINT"]
    return "\n".join(lines + ["DONE"])


def test_the_log_gives_the_early_read():
    assert bench.read_points(log(), temps=(27,), early=True)[27.0].vearly_v == pytest.approx(1.104)


def test_a_log_with_no_early_read_fails_where_one_is_wanted():
    with pytest.raises(bench.BenchError, match="no value of fe_early"):
        bench.read_points(log(early=False), temps=(27,), early=True)
