"""Tie cell Liberty hand check comparisons."""
from __future__ import annotations

import math

from ..libread import Group, LibertyError
from . import hand
from .frontend_liberty import read_log
from .hand import HandError

CELL = "edgetherm_hv__conb_1"
# the deck wires the subckt by position, so its ports must stand in this order
PORTS = ["HI", "LO", "VGND", "VNB", "VPB", "VPWR"]

# Bound of the Liberty's leakage against the second simulation: 5 % of the hand value or the floor, the
# larger. The deck solves the operating point of the extracted cell with the same models, bias and gmin
# as the characteriser, so only the solver's tolerance separates the two, as in inv_1's leakage check, and
# a figure twice or half as large fails wherever the hand value lies above twice the floor.
LEAKAGE_REL = 0.05
# The floor is a current from VPWR of 1e-15 A at vdd. Once conb_1 settles, every channel and junction
# sits at zero bias and the kit's models give no gate current, so the operating point's current from VPWR
# is rounding alone, from -6e-17 A to 6e-17 A at the three corners. Nothing under the floor is leakage,
# so a Liberty figure within it of the hand value passes.
LEAKAGE_FLOOR_A = 1e-15

# figure name: Liberty attribute
FIGURES = {"leakage_power": "leakage_power value", "cell_leakage_power": "cell_leakage_power"}
NAMES = ("leakage", "hi", "lo")


class Row(hand.Row):
    def line(self) -> str:
        return f"conb-liberty: {self.name:<18} {self.text}  {'ok' if self.ok else 'FAIL'}"


def _finite(name: str, what: str, value) -> None:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HandError(f"{name}: {what} value {value!r} is not a finite number")


def floor_nw(vdd: float) -> float:
    """The floor as power at VDD, in nW."""
    _finite("floor", "vdd", vdd)
    if vdd <= 0:
        raise HandError(f"floor: vdd {vdd} V is not positive")
    return LEAKAGE_FLOOR_A * vdd * 1e9


def bound_of(hand_value: float, vdd: float) -> float:
    """The largest allowed |Liberty - hand| of a leakage figure in nW."""
    return max(LEAKAGE_REL * abs(hand_value), floor_nw(vdd))


def judge(name: str, hand_value: float, liberty: float, vdd: float) -> Row:
    """One leakage figure against its bound. A hand value under minus the floor is a current into VPWR,
    which no leakage gives, so it cannot be judged."""
    if name not in FIGURES:
        raise HandError(f"no bound for figure {name!r}")
    _finite(name, "hand", hand_value)
    _finite(name, "Liberty", liberty)
    floor = floor_nw(vdd)
    if hand_value < -floor:
        raise HandError(f"{name}: the hand value {hand_value:g} nW is a current into VPWR, so nothing can be judged")
    bound = bound_of(hand_value, vdd)
    diff = liberty - hand_value
    return Row(name, f"hand {hand_value:.6g} nW  liberty {liberty:.6g} nW  diff {diff:+.4g} nW  bound {bound:.4g} nW "
                     f"({LEAKAGE_REL * 100:g} % or {LEAKAGE_FLOOR_A:g} A at {vdd:g} V)", abs(diff) <= bound)


def compare(hand_value: float, liberty: dict[str, float], vdd: float) -> list[Row]:
    """Each Liberty figure against the one hand value. A missing figure cannot run."""
    missing = [n for n in FIGURES if n not in liberty]
    if missing:
        raise HandError(f"no Liberty value of {', '.join(missing)}")
    return [judge(n, hand_value, liberty[n], vdd) for n in FIGURES]


# Liberty

def liberty_figures(lib: Group, cell: str = CELL) -> dict[str, float]:
    """The one leakage_power value, which must have no `when`, and the cell_leakage_power of CELL in nW."""
    try:
        c = lib.one("cell", cell)
    except LibertyError as e:
        raise HandError(str(e)) from None
    groups = c.sub("leakage_power")
    if len(groups) != 1:
        raise HandError(f"{cell}: {len(groups)} leakage_power groups, a tie cell has one")
    values = hand.leakage_states(c, cell, {"leakage_power": ""})
    try:
        values["cell_leakage_power"] = float(c.attrs["cell_leakage_power"])
    except (KeyError, ValueError):
        raise HandError(f"{cell}: no numeric cell_leakage_power") from None
    for name, value in values.items():
        _finite(name, "Liberty", value)
    return values


# deck log

def read_leakage_log(text: str, vdd: float) -> float:
    """The leakage (nW) of the deck's log, with HI checked at vdd and LO at 0 V."""
    found = read_log(text, NAMES)
    hand.check_levels(found, vdd, low=("lo",), high=("hi",))
    return found["leakage"]
