"""Ring hand check comparison."""
from __future__ import annotations

import math

from . import hand
from .hand import HandError, read_results

# Bound of the bench's frequency against the edge count of the hand deck. The count over a window W misses
# at most one period at either end, so the hand frequency is known within 1 / W. Both runs simulate one
# netlist at one temperature, and their time steps differ, so COUNT_REL more covers the solver. A bench that
# read half a period as a period, or two periods as one, lies a factor of 2 off and fails.
COUNT_REL = 0.01
NAMES = ("count", "window", "temp_read")
# the hand deck must have run at its temperature within this
TEMP_READ_C = 1e-6


class Row(hand.Row):
    def line(self) -> str:
        return f"ring-hand: {self.name:<22} {self.text}  {'ok' if self.ok else 'FAIL'}"


def _finite(name: str, **values: float) -> None:
    for what, v in values.items():
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise HandError(f"{name}: {what} value {v!r} is not a finite number")


def bound_hz(count: float, window_s: float) -> float:
    """The largest allowed |bench - hand| in Hz for COUNT rising edges over WINDOW_S."""
    _finite("bound", count=count, window=window_s)
    if window_s <= 0 or count < 2:
        raise HandError(f"bound: {count:g} edges over {window_s:g} s give no frequency")
    return 1 / window_s + COUNT_REL * count / window_s


def judge(name: str, count: float, window_s: float, bench_hz: float) -> Row:
    """The bench's frequency against COUNT rising edges of OUT over WINDOW_S."""
    _finite(name, count=count, window=window_s, bench=bench_hz)
    bound = bound_hz(count, window_s)
    if bench_hz <= 0:
        raise HandError(f"{name}: the bench's frequency {bench_hz:g} Hz is not positive")
    hand_hz = count / window_s
    diff = bench_hz - hand_hz
    return Row(name, f"hand {count:g} edges over {window_s * 1e9:g} ns = {hand_hz / 1e6:.5g} MHz  bench "
                     f"{bench_hz / 1e6:.5g} MHz  diff {diff / 1e6:+.4g} MHz ({diff / hand_hz * 100:+.2f} %)  bound "
                     f"{bound / 1e6:.4g} MHz (1 / window + {COUNT_REL * 100:g} %)", abs(diff) <= bound)


def read_count_log(text: str, temp_c: float) -> tuple[float, float]:
    """The count and the window of the hand deck's log, which must have run at TEMP_C."""
    found = read_results(text, NAMES)
    if abs(found["temp_read"] - temp_c) > TEMP_READ_C:
        raise HandError(f"the hand deck ran at {found['temp_read']:g} C, not {temp_c:g} C")
    if found["count"] != round(found["count"]):
        raise HandError(f"the edge count {found['count']:g} is not a whole number")
    return found["count"], found["window"]
