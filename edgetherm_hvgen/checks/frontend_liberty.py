"""Frontend Liberty hand check comparisons."""
from __future__ import annotations

import math
import re

from ..libread import Group, LibertyError
from . import hand
from .hand import HandError

CELL = "edgetherm_hv__frontend_ss16"
PIN = "V_SENSOR"
# the decks wire the subckt by position, so its ports must stand in this order
PORTS = ["SEL", "VGND", "VPWR", "V_SENSOR"]

# Bounds of the Liberty against the second simulations. Each one is tight enough that a value twice or half
# as large fails.
#
# For a circuit that ends each edge settled, the charge over the swing is the integral of the small-signal
# C(V) over that swing. Only the numerical error of the characteriser's transient (its rise and fall, equal
# in principle, differ by 0.27 %) and the printed digits of C(V) separate the two, so the bound is about
# four times that error.
CAP_REL = 0.01
# The leakage deck solves the operating point of the extracted cell with the same models, bias and gmin as
# the characteriser, so only the solver's tolerance separates the two, as in inv_1's leakage check.
LEAKAGE_REL = 0.05

# Intervals of the swing, even for Simpson's rule, 0.103 V each at tt
INTERVALS = 32

# figure name: (kind, unit)
FIGURES = {
    "v_sensor_rise_capacitance": ("capacitance", "pF"),
    "v_sensor_fall_capacitance": ("capacitance", "pF"),
    "sel_rise_capacitance": ("gate capacitance", "pF"),
    "sel_fall_capacitance": ("gate capacitance", "pF"),
    "leakage_sel0": ("leakage", "nW"),
    "leakage_sel1": ("leakage", "nW"),
}
# figure: (pin, Liberty attribute)
CAPACITANCE_ATTR = {"v_sensor_rise_capacitance": (PIN, "rise_capacitance"),
                    "v_sensor_fall_capacitance": (PIN, "fall_capacitance"),
                    "sel_rise_capacitance": ("SEL", "rise_capacitance"),
                    "sel_fall_capacitance": ("SEL", "fall_capacitance")}
LEAKAGE_WHEN = {"leakage_sel0": "!SEL", "leakage_sel1": "SEL"}
# Pairs whose values must differ by more than both bounds, so that a swap of the two fails. Rise and fall
# capacitance are the same integral, so they are no such pair.
PAIRS = (("leakage_sel0", "leakage_sel1"),)
LEAKAGE_NAMES = ("leakage_sel0", "gate_sel0", "leakage_sel1", "gate_sel1")

# Log lines of an operating point that did not converge, which ngspice writes with no error line
ABORTED = re.compile(r"simulation\(s\) aborted|iteration limit reached|singular matrix", re.I)


class Row(hand.Row):
    def line(self) -> str:
        return f"frontend-liberty: {self.name:<25} {self.text}  {'ok' if self.ok else 'FAIL'}"


def _finite(name: str, what: str, value) -> None:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HandError(f"{name}: {what} value {value!r} is not a finite number")


def bound_of(name: str, hand_value: float) -> float:
    """The largest allowed |Liberty - hand| of a capacitance or leakage figure."""
    if name not in FIGURES or FIGURES[name][0] == "gate capacitance":
        raise HandError(f"no bound for figure {name!r}")
    rel = CAP_REL if FIGURES[name][0] == "capacitance" else LEAKAGE_REL
    return rel * abs(hand_value)


def judge(name: str, hand_value: float, liberty: float) -> Row:
    """One figure against its bound. A hand value that is not positive cannot be judged."""
    if name not in FIGURES:
        raise HandError(f"no bound for figure {name!r}")
    _finite(name, "hand", hand_value)
    _finite(name, "Liberty", liberty)
    if hand_value <= 0:
        raise HandError(f"{name}: the hand value {hand_value:g} is not positive, so nothing can be judged")
    kind, unit = FIGURES[name]
    head = f"hand {hand_value:.6g} {unit}  liberty {liberty:.6g} {unit}"

    # judge SEL on inv_1's band of charge over swing against Cox W L, because its gates are inv_1's
    if kind == "gate capacitance":
        ratio = liberty / hand_value
        ok = hand.CAP_BAND[0] <= ratio <= hand.CAP_BAND[1]
        return Row(name, f"{head}  ratio {ratio:.4f}  bound {hand.CAP_BAND[0]:g} to {hand.CAP_BAND[1]:g} "
                         "of Cox W L", ok)
    ok = abs(liberty - hand_value) <= bound_of(name, hand_value)
    if kind == "capacitance":
        return Row(name, f"{head}  ratio {liberty / hand_value:.4f}  bound {1 - CAP_REL:g} to {1 + CAP_REL:g}", ok)
    diff = liberty - hand_value
    return Row(name, f"{head}  diff {diff:+.4g} {unit} ({diff / hand_value * 100:+.2f} %)  "
                     f"bound {LEAKAGE_REL * 100:g} %", ok)


def separation(hand_values: dict[str, float]) -> list[Row]:
    """The two leakage states must differ by more than both bounds, so that a swap fails."""
    rows = []
    for a, b in PAIRS:
        gap = abs(hand_values[a] - hand_values[b])
        need = bound_of(a, hand_values[a]) + bound_of(b, hand_values[b])
        rows.append(Row(f"{a}/{b}", f"hand values differ by {gap:.4g} {FIGURES[a][1]}, a swap needs more than "
                                    f"{need:.4g}", gap > need))
    return rows


def schematic_rows(leakage: dict[str, float], liberty: dict[str, float]) -> list[Row]:
    """The schematic's leakage against the Liberty, for the listed miss, judged as the gate judges it.

    The CDL gives no diffusion area or perimeter, so the models give each junction a fixed saturation
    current. These rows are printed and never gate the check.
    """
    missing = [n for n in LEAKAGE_WHEN if n not in leakage or n not in liberty]
    if missing:
        raise HandError(f"no schematic or Liberty value of {', '.join(missing)}")
    return [judge(n, leakage[n], liberty[n]) for n in LEAKAGE_WHEN]


def compare(hand_values: dict[str, float], liberty: dict[str, float]) -> list[Row]:
    """Every figure, then the swap separation. A missing figure on either side cannot run."""
    for side, values in (("hand", hand_values), ("Liberty", liberty)):
        missing = [n for n in FIGURES if n not in values]
        if missing:
            raise HandError(f"no {side} value of {', '.join(missing)}")
    return [judge(n, hand_values[n], liberty[n]) for n in FIGURES] + separation(hand_values)


# Liberty

def liberty_figures(lib: Group, cell: str = CELL) -> dict[str, float]:
    """The Liberty's V_SENSOR and SEL capacitances and leakage states of CELL, named as in FIGURES."""
    try:
        c = lib.one("cell", cell)
        pins = {name: c.one("pin", name) for name in sorted({p for p, _ in CAPACITANCE_ATTR.values()})}
    except LibertyError as e:
        raise HandError(str(e)) from None
    values = {}
    for name, (pin_name, attr) in CAPACITANCE_ATTR.items():
        try:
            values[name] = float(pins[pin_name].attrs[attr])
        except (KeyError, ValueError):
            raise HandError(f"{cell}: pin {pin_name} has no numeric {attr}") from None
    values |= hand.leakage_states(c, cell, LEAKAGE_WHEN)
    for name, value in values.items():
        _finite(name, "Liberty", value)
    return values


# deck logs

def read_log(text: str, names: tuple[str, ...]) -> dict[str, float]:
    """The RESULT lines of a deck's log, as hand.read_results reads them, from a log with no aborted run."""
    for n, line in enumerate(text.splitlines(), 1):
        if ABORTED.search(line):
            raise HandError(f"line {n}: ngspice reports {line.strip()!r}")
    return hand.read_results(text, names)


# capacitance deck

def cap_names(intervals: int = INTERVALS) -> tuple[str, ...]:
    """The RESULT names of the capacitance deck: level, gate and cap at each level."""
    return tuple(f"{kind}_{k}" for k in range(intervals + 1) for kind in ("level", "gate", "cap"))


def swing_average(levels: list[float], caps: list[float], vdd: float) -> float:
    """The integral of C(V) from 0 V to vdd by Simpson's rule, over vdd, in the unit of CAPS.

    LEVELS must be the even split of 0 V to vdd, to the six digits that the deck prints.
    """
    _finite("swing", "vdd", vdd)
    if vdd <= 0:
        raise HandError(f"swing: vdd {vdd} V is not positive")
    n = len(levels) - 1
    if n < 2 or n % 2 or len(caps) != len(levels):
        raise HandError(f"swing: {len(levels)} levels and {len(caps)} capacitances, Simpson's rule needs an odd "
                        "number of each, at least three")
    step = vdd / n
    for k, (v, c) in enumerate(zip(levels, caps)):
        _finite(f"level {k}", "voltage", v)
        _finite(f"level {k}", "capacitance", c)
        if not math.isclose(v, k * step, rel_tol=1e-5, abs_tol=1e-6 * vdd):
            raise HandError(f"swing: level {k} is {v} V, expected {k * step:.6g} V")
        if c <= 0:
            raise HandError(f"swing: C at {v} V is {c:g}, not positive")
    weights = [1] + [4 if k % 2 else 2 for k in range(1, n)] + [1]
    return sum(w * c for w, c in zip(weights, caps)) * step / 3 / vdd


def read_cap_log(text: str, vdd: float, intervals: int = INTERVALS) -> tuple[list[float], list[float]]:
    """Levels (V) and C(V) (F) of the capacitance deck's log, with G checked at vdd at every level."""
    found = read_log(text, cap_names(intervals))
    levels = [found[f"level_{k}"] for k in range(intervals + 1)]
    caps = [found[f"cap_{k}"] for k in range(intervals + 1)]
    hand.check_levels(found, vdd, low=(), high=tuple(f"gate_{k}" for k in range(intervals + 1)))
    return levels, caps


def read_leakage_log(text: str, vdd: float) -> dict[str, float]:
    """Leakage of both SEL states (nW) of the leakage deck's log, with G checked in each state."""
    found = read_log(text, LEAKAGE_NAMES)
    hand.check_levels(found, vdd, low=("gate_sel1",), high=("gate_sel0",))
    return {"leakage_sel0": found["leakage_sel0"], "leakage_sel1": found["leakage_sel1"]}
