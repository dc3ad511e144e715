"""Ring sweeps: the stage count and LVPWR choices and their logs."""
import importlib.util
import sys
from pathlib import Path

import pytest

from edgetherm_hvgen.analysis.ring import RingError

ROOT = Path(__file__).resolve().parent.parent


def module(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    found = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = found
    spec.loader.exec_module(found)
    return found


stages = module("ring_stages")
lvpwr = module("ring_lvpwr")


# stage count

def toggle_log(clk, q):
    return f"Circuit: toggle flip-flop\nTOGGLE clk={clk} q={q}\n"


def test_a_flip_flop_toggles_when_q_crosses_once_a_clock_edge():
    cycles = stages.TOGGLE_CYCLES - stages.TOGGLE_SKIP
    assert stages.read_toggle(toggle_log(2 * cycles, cycles))
    assert not stages.read_toggle(toggle_log(2 * cycles, cycles - 1))
    assert not stages.read_toggle(toggle_log(2 * cycles, cycles / 2))


@pytest.mark.parametrize("text, message", [("", "0 TOGGLE lines"), (toggle_log("nan", 1), "not finite"),
                                           (toggle_log("many", 1), "not a number"), (toggle_log(4, 2), "crossed")])
def test_a_garbled_toggle_log_fails(text, message):
    with pytest.raises(stages.SweepError, match=message):
        stages.read_toggle(text)


def ring_log(periods, done=True):
    return "".join(f"RING {t:g} {p!r}\n" for t, p in periods.items()) + ("DONE\n" if done else "")


def test_ring_log_reads_and_fails_when_short_or_garbled():
    periods = {-40.0: 1e-9, 27.0: 1.1e-9, 100.0: 1.2e-9}
    assert stages.read_ring(ring_log(periods))[27.0] == pytest.approx(1 / 1.1e-9)
    with pytest.raises(stages.SweepError, match="stopped"):
        stages.read_ring(ring_log(periods, done=False))
    with pytest.raises(stages.SweepError, match="expected"):
        stages.read_ring(ring_log({-40.0: 1e-9, 100.0: 1.2e-9}))
    with pytest.raises(stages.SweepError, match="not positive"):
        stages.read_ring(ring_log(periods | {27.0: -1e-9}))


@pytest.mark.parametrize("order", [(1.0, 0.9), (0.9, 1.0)])
def test_the_fewest_stages_with_the_margin_win_at_the_worst_temperature(order):
    # the flip-flop's limit at -40 and 100 C, unequal in both orders
    toggle = {-40.0: 1000e6 * order[0], 100.0: 1000e6 * order[1]}
    rings = {n: {-40.0: 4000e6 / n, 100.0: 4000e6 / n} for n in (5, 7, 9, 11)}
    chosen, least = stages.choose(toggle, rings)
    print(f"toggle {toggle}, least ratio {least}, chosen {chosen}")
    assert least[9] == pytest.approx(0.9 * 9 / 4)
    assert chosen == 9


def test_a_margin_just_missed_is_no_choice():
    toggle = {27.0: 1000e6}
    just = stages.MARGIN * 1.001
    assert stages.choose(toggle, {9: {27.0: 1000e6 / just}})[0] == 9
    with pytest.raises(stages.SweepError, match="no stage count"):
        stages.choose(toggle, {9: {27.0: 1000e6 * 1.001 / stages.MARGIN}})


# LVPWR

def results(table):
    """Results from {lvpwr: {process: (ratio, f_cold_hz, switched)}}."""
    return [lvpwr.Result(p, v, *row) for v, by_process in table.items() for p, row in by_process.items()]


def test_the_highest_lvpwr_with_the_least_ratio_wins_in_either_order():
    for ratios in ((1.4, 1.6), (1.6, 1.4)):
        table = {1.5: {"fs": (1.7, 5e6, True), "sf": (8.0, 6e6, True)},
                 1.55: {"fs": (ratios[0], 14e6, True), "sf": (ratios[1], 15e6, True)},
                 1.6: {"fs": (1.3, 27e6, True), "sf": (2.9, 28e6, True)}}
        chosen, bound, summary = lvpwr.choose(results(table))
        print(f"ratios at 1.55 V {ratios}: chosen {chosen} V, least {summary[1.55]['least'].ratio}")
        assert chosen == 1.5 and bound == 1.5
        assert summary[1.55]["least"].ratio == 1.4


def test_a_least_ratio_just_past_the_limit_is_chosen():
    table = {1.5: {"fs": (lvpwr.MIN_RATIO * 1.001, 5e6, True)}, 1.55: {"fs": (lvpwr.MIN_RATIO * 0.999, 9e6, True)}}
    assert lvpwr.choose(results(table))[0] == 1.5


def test_the_bound_is_the_lowest_supply_where_out_switches_everywhere():
    table = {1.3: {"ss": (None, None, False), "tt": (5.0, 1e6, True)},
             1.4: {"ss": (20.0, 0.5e6, True), "tt": (3.0, 3e6, True)},
             1.5: {"ss": (5.0, 5e6, True), "tt": (2.0, 20e6, True)}}
    chosen, bound, _ = lvpwr.choose(results(table))
    assert (chosen, bound) == (1.5, 1.4)


def test_a_supply_that_switches_below_one_that_does_not_fails():
    table = {1.4: {"ss": (3.0, 1e6, True)}, 1.5: {"ss": (2.0, 5e6, False)}, 1.6: {"ss": (1.6, 9e6, True)}}
    with pytest.raises(RingError, match="not at every LVPWR above it"):
        lvpwr.choose(results(table))


def test_no_switching_or_no_ratio_is_no_choice():
    with pytest.raises(RingError, match="at no LVPWR"):
        lvpwr.choose(results({1.5: {"ss": (2.0, 5e6, False)}}))
    with pytest.raises(RingError, match="no LVPWR gives"):
        lvpwr.choose(results({1.5: {"ss": (1.2, 5e6, True)}}))
