"""Frontend hand check comparisons."""
from __future__ import annotations

import math
import re

from . import hand
from .hand import NGSPICE_ERROR, HandError

# Bounds of the bench's figures against the second simulations and the hand calculation. Each one is tight
# enough that a figure twice or half as large, or of the other sign, fails.
#
# The chord (V(100 C) - V(0 C)) / 100 C equals the least-squares slope over evenly spaced points for any
# quadratic V(T), so only the cubic and higher terms and the printed digits separate the two. With a
# nonlinearity near 0.15 C these stay below 0.5 %.
SLOPE_REL = 0.03
# Two simulations of one circuit at one temperature must read the same temperature within 0.05 C, a tenth
# of the smallest provisional limit in C. Used for V(0 C) and V(100 C) of separate processes against the
# bench's loop, and for the bench's V(27 C) with the maximum step halved.
READ_C = 0.05
# The hold run's C dV/dt counts C_sample alone. The frontend's own capacitance on V_SENSOR (about 1 % of
# 1 pF) and the drift of the current with V_SENSOR over the hold (a few mV) lie well inside 5 %. The
# absolute part covers the solver's current tolerance (abstol 1 fA) and the digits of a sub-pA figure.
CURRENT_REL = 0.05
CURRENT_ABS_PA = 0.01
# The bench's CSV holds residuals to 1e-6 C and voltages to 1e-9 V.
RESIDUAL_ABS_C = 0.001
# The stored supply coefficient against the chord of two runs of the hand deck at 3.0 and 3.6 V and 27 C.
# The coefficient is that chord at tt of the bench's first recorded run, rounded to four digits, so only the
# rounding and the change of deck separate the two.
SUPPLY_REL = 0.03
# The window study's nonlinearity outside the window against separate runs of the hand deck. Both simulate
# one circuit, so they agree within a few per cent, and 10 % still fails a figure twice or half as large.
NONLINEARITY_REL = 0.10

PRINTED = re.compile(r"^(\w+) = (\S+)$")


class Row(hand.Row):
    def line(self) -> str:
        return f"frontend-hand: {self.name:<22} {self.text}  {'ok' if self.ok else 'FAIL'}"


def _finite(name: str, **values: float) -> None:
    for what, v in values.items():
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise HandError(f"{name}: {what} value {v!r} is not a finite number")


def judge_slope(chord_mv: float, bench_mv: float) -> Row:
    """The bench's fitted slope against the chord of two separate runs, both in mV/C."""
    _finite("slope", hand=chord_mv, bench=bench_mv)
    if chord_mv == 0:
        raise HandError("slope: the chord is zero, so nothing can be judged")
    diff = bench_mv - chord_mv
    ok = abs(diff) <= SLOPE_REL * abs(chord_mv)
    return Row("slope_mv_per_c", f"hand {chord_mv:.5g} mV/C  bench {bench_mv:.5g} mV/C  diff {diff:+.3g} "
                                 f"({diff / abs(chord_mv) * 100:+.2f} %)  bound {SLOPE_REL * 100:g} %", ok)


def judge_reading(name: str, hand_v: float, bench_v: float, tc_v_per_c: float) -> Row:
    """Two voltages of one circuit and temperature, judged as a reading in C at the stated TC."""
    _finite(name, hand=hand_v, bench=bench_v, tc=tc_v_per_c)
    if tc_v_per_c == 0:
        raise HandError(f"{name}: the stated TC is zero")
    diff = bench_v - hand_v
    reading = diff / abs(tc_v_per_c)
    return Row(name, f"hand {hand_v:.7f} V  bench {bench_v:.7f} V  diff {diff * 1e6:+.1f} uV ({reading:+.4f} C)  "
                     f"bound {READ_C:g} C", abs(reading) <= READ_C)


def current_bound(hand_pa: float) -> float:
    return max(CURRENT_REL * abs(hand_pa), CURRENT_ABS_PA)


def judge_current(hold_pa: float, bench_pa: float) -> Row:
    """The bench's deselected current against C dV/dt of the hold run, both in pA, signs kept."""
    _finite("deselected current", hand=hold_pa, bench=bench_pa)
    diff = bench_pa - hold_pa
    return Row("deselected_current_pa", f"hand {hold_pa:+.5g} pA  bench {bench_pa:+.5g} pA  diff {diff:+.3g} pA  "
                                        f"bound {CURRENT_REL * 100:g} % or {CURRENT_ABS_PA:g} pA",
               abs(diff) <= current_bound(hold_pa))


def judge_residual(name: str, hand_c: float, bench_c: float) -> Row:
    _finite(name, hand=hand_c, bench=bench_c)
    diff = bench_c - hand_c
    return Row(name, f"hand {hand_c:+.6f} C  bench {bench_c:+.6f} C  diff {diff:+.2g} C  bound {RESIDUAL_ABS_C:g} C",
               abs(diff) <= RESIDUAL_ABS_C)


def nonlinearity_by_hand(points: dict[float, float]) -> tuple[float, float]:
    """The least-squares slope in V/C through (temperature, voltage) POINTS, and the largest distance of a
    point from that line divided by the slope's magnitude, in C."""
    _finite("nonlinearity", **{f"{t:g} C": v for t, v in points.items()})
    if len(points) < 3:
        raise HandError(f"nonlinearity: {len(points)} points, at least three are needed")
    n = len(points)
    mean_t = sum(points) / n
    mean_v = sum(points.values()) / n
    spread = sum((t - mean_t) ** 2 for t in points)
    if spread == 0:
        raise HandError("nonlinearity: every point lies at one temperature")
    slope = sum((t - mean_t) * (v - mean_v) for t, v in points.items()) / spread
    if slope == 0:
        raise HandError("nonlinearity: the slope is zero, so no deviation in C can be given")
    bow = max(abs(v - (mean_v + slope * (t - mean_t))) for t, v in points.items())
    return slope, bow / abs(slope)


def judge_supply_coefficient(chord_v_per_v: float, stored_v_per_v: float) -> Row:
    """The rule table's supply coefficient against the hand deck's chord, both in V/V."""
    _finite("supply coefficient", hand=chord_v_per_v, stored=stored_v_per_v)
    if chord_v_per_v == 0:
        raise HandError("supply coefficient: the chord is zero, so nothing can be judged")
    diff = stored_v_per_v - chord_v_per_v
    return Row("sv_v_per_v", f"hand {chord_v_per_v:.6f} V/V  stored {stored_v_per_v:.6f} V/V  diff {diff:+.3g} "
                             f"({diff / abs(chord_v_per_v) * 100:+.2f} %)  bound {SUPPLY_REL * 100:g} %",
               abs(diff) <= SUPPLY_REL * abs(chord_v_per_v))


def judge_nonlinearity(name: str, hand_c: float, study_c: float) -> Row:
    """The window study's nonlinearity against the hand deck's, both in C."""
    _finite(name, hand=hand_c, study=study_c)
    if hand_c <= 0:
        raise HandError(f"{name}: the hand deck's nonlinearity {hand_c:g} C gives no bound")
    diff = study_c - hand_c
    return Row(name, f"hand {hand_c:.4f} C  study {study_c:.4f} C  diff {diff:+.4f} C ({diff / hand_c * 100:+.2f} %)  "
                     f"bound {NONLINEARITY_REL * 100:g} %", abs(diff) <= NONLINEARITY_REL * hand_c)


def hold_current_pa(v_first: float, v_last: float, seconds: float, c_farad: float) -> float:
    """C dV/dt of the hold run in pA, positive when V_SENSOR rises."""
    _finite("hold", first=v_first, last=v_last, time=seconds, capacitance=c_farad)
    if seconds <= 0 or c_farad <= 0:
        raise HandError(f"hold: time {seconds} s and capacitance {c_farad} F must be positive")
    return c_farad * (v_last - v_first) / seconds * 1e12


def read_printed(text: str, names: tuple[str, ...]) -> dict[str, float]:
    """The "name = value" lines that ngspice's print writes for exactly NAMES, each once and a finite number.

    Any ngspice error line or failed measure makes the whole log unreadable.
    """
    found: dict[str, float] = {}
    for n, line in enumerate(text.splitlines(), 1):
        if NGSPICE_ERROR.search(line):
            raise HandError(f"line {n}: ngspice reports {line.strip()!r}")
        m = PRINTED.match(line.strip())
        if not m or m[1] not in names:
            continue
        if m[1] in found:
            raise HandError(f"line {n}: {m[1]} twice")
        try:
            value = float(m[2])
        except ValueError:
            raise HandError(f"line {n}: {m[1]} = {m[2]} is not a number") from None
        if not math.isfinite(value):
            raise HandError(f"line {n}: {m[1]} is {m[2]}")
        found[m[1]] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise HandError(f"no printed value of {', '.join(missing)}")
    return found
