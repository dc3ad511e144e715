"""Ring hand check: the bound of the bench's frequency against an edge count."""
import pytest

from edgetherm_hvgen.checks.hand import HandError
from edgetherm_hvgen.checks.ring_hand import COUNT_REL, bound_hz, judge, read_count_log

COUNT, WINDOW = 62.0, 100e-9


def log(count=COUNT, window=WINDOW, temp=27.0, extra=""):
    return (f"Circuit: ro_ctat frequency by edge count\nRESULT count {count!r}\nRESULT window {window!r}\n"
            f"RESULT temp_read {temp!r}\n{extra}")


def test_bound_is_one_period_of_the_window_and_the_solver_share():
    bound = bound_hz(COUNT, WINDOW)
    print(f"bound {bound / 1e6:.4g} MHz for {COUNT:g} edges over {WINDOW * 1e9:g} ns")
    assert bound == pytest.approx(1 / WINDOW + COUNT_REL * COUNT / WINDOW)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, ok", [(0.999, True), (1.001, False)])
def test_a_bench_just_past_the_bound_fails_on_either_side(sign, share, ok):
    hand_hz = COUNT / WINDOW
    bench_hz = hand_hz + sign * share * bound_hz(COUNT, WINDOW)
    row = judge("ro_ctat_f_27", COUNT, WINDOW, bench_hz)
    print(row.line())
    assert row.ok is ok


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_half_period_read_as_a_period_fails(factor):
    row = judge("ro_ctat_f_27", COUNT, WINDOW, factor * COUNT / WINDOW)
    print(row.line())
    assert not row.ok


@pytest.mark.parametrize("count, window, bench", [(1, WINDOW, 620e6), (COUNT, 0, 620e6), (COUNT, WINDOW, 0),
                                                  (COUNT, WINDOW, float("nan"))])
def test_no_frequency_cannot_be_judged(count, window, bench):
    with pytest.raises(HandError):
        judge("ro_ctat_f_27", count, window, bench)


def test_clean_log_reads():
    assert read_count_log(log(), 27.0) == (COUNT, WINDOW)


@pytest.mark.parametrize("case, text, message", [
    ("missing log", "", "no result line"),
    ("missing window", log().replace(f"RESULT window {WINDOW!r}\n", ""), "no result line for window"),
    ("garbled count", log().replace(f"RESULT count {COUNT!r}", "RESULT count many"), "not a number"),
    ("half an edge", log(count=61.5), "not a whole number"),
    ("other temperature", log(temp=25.0), "ran at 25 C"),
    ("ngspice error", log(extra="Error: no such vector tread\n"), "ngspice reports"),
])
def test_a_garbled_or_missing_log_fails(case, text, message):
    print(f"ring hand log: {case}")
    with pytest.raises(HandError, match=message):
        read_count_log(text, 27.0)
