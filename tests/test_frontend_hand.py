"""Frontend hand check comparisons."""
import math

import pytest

from edgetherm_hvgen.checks import frontend_hand as fh
from edgetherm_hvgen.checks.hand import HandError

TC = -2.071e-3


@pytest.mark.parametrize("scale, ok", [(1 + fh.SLOPE_REL * 0.99, True), (1 + fh.SLOPE_REL * 1.01, False),
                                       (1 - fh.SLOPE_REL * 1.01, False), (2.0, False), (0.5, False), (-1.0, False)])
def test_slope_bound_catches_a_factor_of_two_and_a_sign(scale, ok):
    row = fh.judge_slope(-2.07, -2.07 * scale)
    print(row.line())
    assert row.ok is ok


def test_zero_chord_cannot_be_judged():
    with pytest.raises(HandError, match="chord is zero"):
        fh.judge_slope(0.0, -2.07)


@pytest.mark.parametrize("reading_c, ok", [(0.99 * fh.READ_C, True), (1.01 * fh.READ_C, False),
                                           (-1.01 * fh.READ_C, False)])
def test_reading_bound_just_inside_and_past_on_both_sides(reading_c, ok):
    row = fh.judge_reading("vsample_27_v_halved_step", 1.0, 1.0 + reading_c * abs(TC), TC)
    print(row.line())
    assert row.ok is ok


@pytest.mark.parametrize("bench, ok", [
    (0.16 * (1 + fh.CURRENT_REL) - 0.0001, True), (0.16 + fh.CURRENT_ABS_PA * 1.01, False),
    (0.32, False), (0.08, False), (-0.16, False),
    (3.0 * (1 + fh.CURRENT_REL * 0.99), True), (3.0 * (1 + fh.CURRENT_REL * 1.01), False),
])
def test_current_bound_catches_a_factor_of_two_and_a_sign(bench, ok):
    row = fh.judge_current(0.16 if bench < 1 else 3.0, bench)
    print(row.line())
    assert row.ok is ok


def test_hold_current_is_c_dv_dt_with_its_sign():
    assert fh.hold_current_pa(0.0, 144e-6, 0.9e-3, 1e-12) == pytest.approx(0.16)
    assert fh.hold_current_pa(144e-6, 0.0, 0.9e-3, 1e-12) == pytest.approx(-0.16)
    with pytest.raises(HandError, match="must be positive"):
        fh.hold_current_pa(0.0, 1e-6, 0.0, 1e-12)


@pytest.mark.parametrize("diff, ok", [(0.99 * fh.RESIDUAL_ABS_C, True), (1.01 * fh.RESIDUAL_ABS_C, False),
                                      (-1.01 * fh.RESIDUAL_ABS_C, False)])
def test_residual_bound_just_inside_and_past(diff, ok):
    assert fh.judge_residual("residual_0c", -0.2, -0.2 + diff).ok is ok


def test_residual_of_three_points_worked_by_hand():
    # the stand-in at tt: stated TC -2.071 mV/C, V(27 C) 1.012059 V, V(0 C) 1.068391 V, V(100 C) 0.8612293 V
    v27 = 1.012059
    t_est_0 = 27 + (1.068391 - v27) / TC          # 27 - 56.332 mV / 2.071 mV/C = 27 - 27.2004 C
    t_est_100 = 27 + (0.8612293 - v27) / TC       # 27 + 150.8297 mV / 2.071 mV/C = 27 + 72.8294 C
    assert t_est_0 - 0 == pytest.approx(-0.2004, abs=1e-4)
    assert t_est_100 - 100 == pytest.approx(-0.1706, abs=1e-4)


def test_non_numbers_cannot_be_judged():
    with pytest.raises(HandError, match="not a finite number"):
        fh.judge_current(math.nan, 0.16)
    with pytest.raises(HandError, match="stated TC is zero"):
        fh.judge_reading("x", 1.0, 1.0, 0.0)


LOG = """Doing analysis at TEMP = 0.000000 and TNOM = 27.000000
vsample             =  1.068391e+00
hand_vsample = 1.068391000000e+00
hand_temp = 0.000000000000e+00
"""


def test_printed_values_are_read():
    assert fh.read_printed(LOG, ("hand_vsample", "hand_temp")) == {"hand_vsample": 1.068391, "hand_temp": 0.0}


@pytest.mark.parametrize("text, match", [
    (LOG.replace("hand_temp = 0.000000000000e+00\n", ""), "no printed value of hand_temp"),
    (LOG + "hand_temp = 1.0\n", "hand_temp twice"),
    (LOG.replace("1.068391000000e+00", "nan"), "is nan"),
    (LOG.replace("1.068391000000e+00", "1.06x"), "not a number"),
    (LOG + "Error: measure  vsample  find(AT) : out of interval\n", "ngspice reports"),
])
def test_garbled_or_failed_logs_fail(text, match):
    with pytest.raises(HandError, match=match):
        fh.read_printed(text, ("hand_vsample", "hand_temp"))


# the window study's second simulation

def test_nonlinearity_by_hand_of_a_bowed_line():
    # V = 1.2 - 2 mV/C T + 1 uV/C2 T (T - 100) over 0 to 100 C: the least-squares slope stays -2 mV/C,
    # because the bow is symmetric, and the bow's ends sit 2/3 of its 2.5 mV depth from the line
    points = {float(t): 1.2 - 2e-3 * t + 1e-6 * t * (t - 100) for t in range(0, 101, 10)}
    slope, bow_c = fh.nonlinearity_by_hand(points)
    assert slope == pytest.approx(-2e-3, rel=1e-9)
    mean = sum(1e-6 * t * (t - 100) for t in points) / len(points)
    assert bow_c == pytest.approx(abs(0.0 - mean) / 2e-3, rel=1e-6)


def test_nonlinearity_by_hand_of_a_straight_line_is_zero():
    slope, bow_c = fh.nonlinearity_by_hand({0.0: 1.2, 50.0: 1.1, 100.0: 1.0})
    assert (slope, bow_c) == (pytest.approx(-2e-3), pytest.approx(0.0, abs=1e-9))


@pytest.mark.parametrize("points, match", [({0.0: 1.2, 100.0: 1.0}, "at least three"),
                                           ({0.0: 1.2, 50.0: 1.2, 100.0: 1.2}, "slope is zero"),
                                           ({0.0: 1.2, 50.0: math.nan, 100.0: 1.0}, "not a finite number")])
def test_nonlinearity_by_hand_of_too_little_fails(points, match):
    with pytest.raises(HandError, match=match):
        fh.nonlinearity_by_hand(points)


@pytest.mark.parametrize("study, ok", [(0.287 * (1 + fh.NONLINEARITY_REL * 0.99), True),
                                       (0.287 * (1 + fh.NONLINEARITY_REL * 1.01), False),
                                       (0.287 * (1 - fh.NONLINEARITY_REL * 1.01), False),
                                       (0.574, False), (0.1435, False)])
def test_nonlinearity_bound_catches_a_factor_of_two(study, ok):
    row = fh.judge_nonlinearity("window_nonlinearity_c", 0.287, study)
    print(row.line())
    assert row.ok is ok


def test_a_hand_nonlinearity_of_zero_gives_no_bound():
    with pytest.raises(HandError, match="gives no bound"):
        fh.judge_nonlinearity("window_nonlinearity_c", 0.0, 0.1)


# the supply coefficient

@pytest.mark.parametrize("stored, ok", [(0.1607 * (1 + fh.SUPPLY_REL * 0.99), True),
                                        (0.1607 * (1 + fh.SUPPLY_REL * 1.01), False),
                                        (0.1607 * (1 - fh.SUPPLY_REL * 1.01), False),
                                        (0.3214, False), (0.08035, False), (-0.1607, False)])
def test_supply_coefficient_bound_catches_a_factor_of_two_and_a_sign(stored, ok):
    row = fh.judge_supply_coefficient(0.1607, stored)
    print(row.line())
    assert row.ok is ok


def test_a_zero_supply_chord_cannot_be_judged():
    with pytest.raises(HandError, match="chord is zero"):
        fh.judge_supply_coefficient(0.0, 0.1607)
