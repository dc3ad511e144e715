"""Wiring inside a cell."""
from __future__ import annotations

from .layout import CellLayout
from .mos import Row
from ..rules import Rules

# x0, y0, x1, y1 in nm
Box = tuple[int, int, int, int]


def strap_column(c: CellLayout, row: Row, i: int, y_from: int, y_to: int) -> Box:
    """An li1 strap over contact column i of a row, from y_from to y_to (extended to enclose its licons
    by li.5 in y). Returns the strap box."""
    r = c.r
    if i in row.bare:
        raise ValueError(f"{c.name}: column {i} of the {row.kind}-row has no contact to strap")
    half = r.nm("li_width") // 2
    x = row.contacts[i]
    e = r.nm("li_enc_licon_dir")
    lo = min(y_from, row.contact_ys[0][0] - e)
    hi = max(y_to, row.contact_ys[-1][1] + e)
    c.box("li1", x - half, lo, x + half, hi)
    return (x - half, lo, x + half, hi)


def gate_contact(c: CellLayout, x_centre: int) -> Box:
    """A poly contact in the template's gate-contact row with its npc; returns the licon box.
    The gate poly must already cover it by licon.8/8a."""
    return poly_contact(c, x_centre, c.r.nm("gate_contact_bottom"))


def poly_contact(c: CellLayout, x_centre: int, y0: int) -> Box:
    """A poly contact with its bottom at Y0 and its npc; returns the licon box.
    The poly must already cover it by licon.8/8a."""
    r = c.r
    ct = r.nm("licon_size")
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


def track_spans(r: Rules, lo: int, hi: int, pitch_key: str, offset_key: str) -> list[tuple[int, int]]:
    """The span LO..HI (nm) widened to hold an mcon centred on each nearby track, least growth first."""
    half = r.nm("mcon_size") // 2
    p, o = r.nm(pitch_key), r.nm(offset_key)
    k = (lo - o) // p
    spans = [(min(lo, t - half), max(hi, t + half)) for t in (o + (k + i) * p for i in (-1, 0, 1, 2))]
    return sorted(spans, key=lambda s: s[1] - s[0])


def reach_track(r: Rules, lo: int, hi: int, pitch_key: str, offset_key: str) -> tuple[int, int]:
    """Widen the span LO..HI (nm) by the least amount so that it holds an mcon centred on a track.

    A pin that holds a whole mcon landing on a track gives the router an access point without an offset.
    """
    return track_spans(r, lo, hi, pitch_key, offset_key)[0]


def widen(r: Rules, lo: int, hi: int, room: tuple[int, int]) -> tuple[int, int] | None:
    """LO..HI widened least to hold an mcon on a vertical track within ROOM, or None when none fits."""
    for span in track_spans(r, lo, hi, "vtrack_pitch", "vtrack_offset"):
        if room[0] <= span[0] and span[1] <= room[1]:
            return span
    return None


def track_gap(r: Rules, left: int, right: int) -> tuple[int, int] | None:
    """The li1 room between two li1 edges LEFT and RIGHT, kept li.3 from both, or None unless it already
    holds an mcon on a vertical track."""
    space = r.nm("li_space")
    lo, hi = left + space, right - space
    if hi - lo < r.nm("li_width"):
        return None
    return (lo, hi) if widen(r, lo, hi, (lo, hi)) else None


def li_box(c: CellLayout, box: Box, net: str | None = None) -> Box:
    """An li1 box, and its pin when NET names one."""
    c.box("li1", *box)
    if net:
        c.pin("li1", net, *box)
    return box


def gate_pad(c: CellLayout, x_centre: int, span: tuple[int, int], poly: tuple[int, int],
             net: str | None = None) -> Box:
    """A gate contact at X_CENTRE under an li1 pad over x SPAN, grown in y to hold an mcon on a met1 track.

    POLY is the x span of the poly under the contact, which must enclose it by licon.8. The pad is a pin
    when NET names one. Returns the pad box.
    """
    r = c.r
    pc = gate_contact(c, x_centre)
    if pc[0] < span[0] or pc[2] > span[1]:
        raise ValueError(f"{c.name}: the gate contact at x {pc[0]}..{pc[2]} nm lies outside its pad")
    if min(pc[0] - poly[0], poly[1] - pc[2]) < r.nm("licon_poly_enc"):
        raise ValueError(f"{c.name}: the poly does not enclose the gate contact at x {pc[0]} nm by licon.8")
    e = r.nm("li_enc_licon_dir")
    y0, y1 = reach_track(r, pc[1] - e, pc[3] + e, "m1_pitch", "m1_offset")
    return li_box(c, (span[0], y0, span[1], y1), net)


def poly_strap(c: CellLayout, x0: int, x1: int, nrow: Row, prow: Row) -> None:
    """Poly along the gate-contact row from X0 to X1, enclosing a contact of that row by licon.8.

    It joins gates or carries a gate to a contact beside its row, and keeps poly.4 from both rows.
    """
    r = c.r
    enc, gap = r.nm("licon_poly_enc"), r.nm("poly_to_diff")
    y0, y1 = r.nm("gate_contact_bottom") - enc, r.nm("gate_contact_top") + enc
    if y0 - nrow.y1 < gap or prow.y0 - y1 < gap:
        raise ValueError(f"{c.name}: a poly strap at y {y0}..{y1} nm comes within poly.4 of a row")
    c.box("poly", x0, y0, x1, y1)


def jumper(c: CellLayout, y: int, xs: list[int]) -> Box:
    """A met1 jumper along the track at Y, with an mcon at each x of XS on li1 that the caller draws.

    The met1 encloses each mcon by m1.5 along the jumper and by m1.4 across it. It keeps m1.2 from both
    rails, and half of m1.2 from the side edges, so that no cell's met1 reaches a rail or a neighbour.
    """
    r = c.r
    half = r.nm("mcon_size") // 2
    along, across = r.nm("m1_enc_mcon_dir"), r.nm("m1_enc_mcon")
    box = (min(xs) - half - along, y - half - across, max(xs) + half + along, y + half + across)
    rail, space = r.nm("rail_width") // 2, r.nm("m1_space")
    if box[1] - rail < space or c.height - rail - box[3] < space:
        raise ValueError(f"{c.name}: a met1 jumper at y {y} nm comes within m1.2 of a rail")
    if box[0] < space // 2 or box[2] > c.width - space // 2:
        raise ValueError(f"{c.name}: a met1 jumper at y {y} nm comes within half of m1.2 of a side edge")
    for x in xs:
        c.box("mcon", x - half, y - half, x + half, y + half)
    c.box("met1", *box)
    return box
