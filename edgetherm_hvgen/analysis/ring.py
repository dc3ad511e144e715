"""Ring oscillator figures."""
from __future__ import annotations

import math
from dataclasses import dataclass

# The bench's temperatures, -40 to 100 C in 10 C steps and 27 C between 20 and 30 C, in the order they run.
# The steps between neighbours are taken over the 10 C grid alone.
GRID = tuple(range(-40, 101, 10))
TEMPS = tuple(sorted(GRID + (27,)))
REPORTED = (-40.0, 27.0, 100.0)

# The way each cell's frequency must move as it warms: ro_ctat's falls and ro_ptat's rises
DIRECTION = {"ro_ctat": -1, "ro_ptat": 1}


class RingError(ValueError):
    """Points that give no figure: missing, repeated, not numbers, or not positive."""


@dataclass(frozen=True)
class Point:
    temp_c: float
    freq_hz: float
    out_low_v: float
    out_high_v: float


def _number(x, what: str) -> float:
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise RingError(f"{what} {x!r} is not a finite number")
    return float(x)


def check_points(points: dict[float, Point], temps: tuple = TEMPS) -> None:
    """Every temperature of TEMPS once, each with a positive frequency and numbers throughout."""
    want = sorted(float(t) for t in temps)
    if sorted(points) != want:
        raise RingError(f"points at {sorted(points)} C, expected {want} C")
    for t, p in points.items():
        if p.temp_c != t:
            raise RingError(f"the point filed at {t:g} C is at {p.temp_c:g} C")
        for what, x in (("frequency", p.freq_hz), ("OUT low", p.out_low_v), ("OUT high", p.out_high_v)):
            _number(x, f"{t:g} C: {what}")
        if p.freq_hz <= 0:
            raise RingError(f"{t:g} C: frequency {p.freq_hz:g} Hz is not positive")


def steps_pct(points: dict[float, Point]) -> list[tuple[float, float, float]]:
    """(lower, upper temperature, change in % of the lower's frequency) of each pair of neighbours on the
    10 C grid."""
    temps = sorted(t for t in points if t in GRID)
    return [(a, b, 100 * (points[b].freq_hz / points[a].freq_hz - 1)) for a, b in zip(temps, temps[1:])]


def least_step(points: dict[float, Point], direction: int) -> tuple[float, float, float]:
    """The step between neighbouring temperatures that moves least in DIRECTION (+1 rising, -1 falling), sign
    kept, so a step against it is the worst of all."""
    if direction not in (-1, 1):
        raise RingError(f"direction {direction!r} is neither -1 nor 1")
    steps = steps_pct(points)
    if not steps:
        raise RingError("no two points of the 10 C grid")
    return min(steps, key=lambda s: direction * s[2])


def figures(points: dict[float, Point], direction: int, vdd: float, temps: tuple = TEMPS) -> dict[str, float]:
    """The bench's figures of one cell at one corner. Frequencies are in MHz. The swing share is the least
    swing of OUT over VDD at any temperature."""
    check_points(points, temps)
    if REPORTED[0] not in points or REPORTED[-1] not in points:
        raise RingError(f"no point at {REPORTED[0]:g} or {REPORTED[-1]:g} C")
    if _number(vdd, "VPWR") <= 0:
        raise RingError(f"VPWR {vdd:g} V is not positive")
    freqs = [p.freq_hz for p in points.values()]
    out = {f"f_{_tag(t)}_mhz": points[t].freq_hz / 1e6 for t in REPORTED if t in points}
    out["f_low_mhz"] = min(freqs) / 1e6
    out["f_high_mhz"] = max(freqs) / 1e6
    out["ratio_100_n40"] = points[REPORTED[-1]].freq_hz / points[REPORTED[0]].freq_hz
    out["least_step_pct"] = least_step(points, direction)[2]
    out["out_low_v"] = max(p.out_low_v for p in points.values())
    out["out_high_v"] = min(p.out_high_v for p in points.values())
    out["swing_share"] = min(p.out_high_v - p.out_low_v for p in points.values()) / vdd
    return out


def _tag(temp: float) -> str:
    return f"n{-temp:g}" if temp < 0 else f"{temp:g}"


def pair_ratios(ctat: dict[float, float], ptat: dict[float, float]) -> dict[float, float]:
    """F_CTAT / F_PTAT at each temperature that both tables hold, the code of the paper's readout up to its
    scale. Both tables must hold the same temperatures."""
    if sorted(ctat) != sorted(ptat):
        raise RingError(f"the tables hold {sorted(ctat)} C and {sorted(ptat)} C")
    out = {}
    for t in sorted(ctat):
        f_ctat, f_ptat = _number(ctat[t], f"{t:g} C: F_CTAT"), _number(ptat[t], f"{t:g} C: F_PTAT")
        if f_ctat <= 0 or f_ptat <= 0:
            raise RingError(f"{t:g} C: a frequency is not positive")
        out[t] = f_ctat / f_ptat
    return out
