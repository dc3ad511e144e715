"""Wiring inside a cell."""
from __future__ import annotations

from .layout import CellLayout
from .mos import Row
from ..rules import Rules


def strap_column(c: CellLayout, row: Row, i: int, y_from: int, y_to: int) -> tuple[int, int, int, int]:
    """An li1 strap over contact column i of a row, from y_from to y_to (extended to enclose its licons
    by li.5 in y). Returns the strap box."""
    r = c.r
    half = r.nm("li_width") // 2
    x = row.contacts[i]
    e = r.nm("li_enc_licon_dir")
    lo = min(y_from, row.contact_ys[0][0] - e)
    hi = max(y_to, row.contact_ys[-1][1] + e)
    c.box("li1", x - half, lo, x + half, hi)
    return (x - half, lo, x + half, hi)


def gate_contact(c: CellLayout, x_centre: int) -> tuple[int, int, int, int]:
    """A poly contact in the template's gate-contact row with its npc; returns the licon box.
    The gate poly must already cover it by licon.8/8a."""
    r = c.r
    ct = r.nm("licon_size")
    y0 = r.nm("gate_contact_bottom")
    x0 = x_centre - ct // 2
    x0 -= x0 % c.grid
    c.box("licon1", x0, y0, x0 + ct, y0 + ct)
    e = r.nm("npc_enc_pc")
    c.box("npc", x0 - e, y0 - e, x0 + ct + e, y0 + ct + e)
    return (x0, y0, x0 + ct, y0 + ct)


def on_track(c: CellLayout, lo: int, hi: int, pitch_key: str, offset_key: str) -> list[int]:
    """The routing tracks (x or y, nm) that lie within [lo, hi]."""
    p, o = c.r.nm(pitch_key), c.r.nm(offset_key)
    k = max(0, -(-(lo - o) // p))
    out = []
    t = o + k * p
    while t <= hi:
        out.append(t)
        t += p
    return out


def reach_track(r: Rules, lo: int, hi: int, pitch_key: str, offset_key: str) -> tuple[int, int]:
    """Widen the span LO..HI (nm) by the least amount so that it holds an mcon centred on a track.

    A pin that holds a whole mcon landing on a track gives the router an access point without an offset.
    """
    half = r.nm("mcon_size") // 2
    p, o = r.nm(pitch_key), r.nm(offset_key)
    best = None
    k = (lo - o) // p
    for t in (o + (k - 1) * p, o + k * p, o + (k + 1) * p, o + (k + 2) * p):
        span = (min(lo, t - half), max(hi, t + half))
        grow = span[1] - span[0] - (hi - lo)
        if best is None or grow < best[0]:
            best = (grow, span)
    return best[1]
