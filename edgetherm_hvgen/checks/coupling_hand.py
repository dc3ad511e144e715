"""Coupling hand check comparison."""
from __future__ import annotations

import math

from . import hand
from .hand import HandError

# The bench's coupling error of one known capacitor against dV = Cc / C_total x swing. The edge comes 0.1 us
# before the sample, so P1 pulls back a few per cent of the step, and the bench's edge of 1 ns and the
# decoder's delay are far shorter than that. 10 % still fails a step twice or half as large, or of the
# other sign.
COUPLING_REL = 0.10


class Row(hand.Row):
    def line(self) -> str:
        return f"coupling-hand: {self.name:<12} {self.text}  {'ok' if self.ok else 'FAIL'}"


def hand_step_mv(cc_f: float, c_total_f: float, swing_v: float) -> float:
    """dV = Cc / C_total x swing, in mV, signed with the swing."""
    for what, v in (("Cc", cc_f), ("C_total", c_total_f), ("swing", swing_v)):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise HandError(f"coupling: {what} {v!r} is not a finite number")
    if cc_f <= 0 or c_total_f <= cc_f:
        raise HandError(f"coupling: Cc {cc_f:g} F and C_total {c_total_f:g} F give no step")
    return cc_f / c_total_f * swing_v * 1e3


def judge_step(name: str, hand_mv: float, bench_mv: float) -> Row:
    """One edge direction's coupling error of the bench against the hand step, signs kept."""
    for what, v in (("hand", hand_mv), ("bench", bench_mv)):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise HandError(f"{name}: {what} value {v!r} is not a finite number")
    if hand_mv == 0:
        raise HandError(f"{name}: the hand step is zero, so nothing can be judged")
    diff = bench_mv - hand_mv
    return Row(name, f"hand {hand_mv:+.4f} mV  bench {bench_mv:+.4f} mV  diff {diff:+.4f} mV "
                     f"({diff / abs(hand_mv) * 100:+.2f} %)  bound {COUPLING_REL * 100:g} %",
               abs(diff) <= COUPLING_REL * abs(hand_mv))
