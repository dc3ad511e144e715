"""Inverter family."""
from __future__ import annotations

from .. import full_name
from ..draw.layout import CellLayout
from ..draw.mos import draw_gates, draw_row, place_row, row_length
from ..draw.place import fit
from ..draw.route import gate_pad, li_box, poly_strap, strap_column, track_gap, widen
from ..draw.template import draw_template
from ..rules import Rules
from . import Circuit, Device

# One declaration of sizes, read by CIRCUIT and by draw(). W and L in um.
# Every finger is inv_1's, because a row is one diffusion of one width. inv_2 and inv_4 then drive two and
# four times as strong as inv_1, and A loads them two and four times as much.
SIZES = {
    "inv_1": {"wn": 0.75, "wp": 1.50, "l": 0.50, "fingers": 1},
    "inv_2": {"wn": 0.75, "wp": 1.50, "l": 0.50, "fingers": 2},
    "inv_4": {"wn": 0.75, "wp": 1.50, "l": 0.50, "fingers": 4},
}


def _circuit(cell: str) -> Circuit:
    s = SIZES[cell]
    fingers = range(s["fingers"])
    n = {"model": "nfet", "d": "Y", "g": "A", "s": "VGND", "b": "VNB", "w_um": s["wn"], "l_um": s["l"]}
    p = {"model": "pfet", "d": "Y", "g": "A", "s": "VPWR", "b": "VPB", "w_um": s["wp"], "l_um": s["l"]}
    return Circuit(
        cell=cell,
        ports=("A", "VGND", "VNB", "VPB", "VPWR", "Y"),
        devices=tuple(Device(f"MN{i}", **n) for i in fingers) + tuple(Device(f"MP{i}", **p) for i in fingers),
        function="!A",
        inputs=("A",),
        outputs=("Y",),
    )


CIRCUITS = {name: _circuit(name) for name in SIZES}


def _sequence(fingers: int) -> str:
    """Source, gate, drain, gate, source and so on, from a source column at the left."""
    return "c" + "gc" * fingers


def _plan(r: Rules, width: int, x0: int, l: int, fingers: int):
    """The A pad's gap, the A pad and Y strap x spans and Y's column, with the diffusion's left edge at X0 in a
    cell WIDTH nm wide, or None.

    Even columns are sources and odd ones drains. Y's strap is one drain column widened to a vertical track
    within the li.3 room that its neighbours leave. A's pad fills the first gap or the last one, and only
    a gap outside the drain columns, because the bar that joins them runs through the gate-contact row.
    The pad must still hold its gate's contact after Y's strap has taken its share of the gap.
    li1 other than the rails keeps half of li.3 from the side edges, so that abutting cells keep li.3
    between their wiring.
    """
    half, space, edge = r.nm("li_width") // 2, r.nm("li_space"), r.nm("li_space") // 2
    cols, gates, _ = place_row(r, _sequence(fingers), x0, l)

    # left edge of each gate's contact, on the grid as gate_contact() draws it
    ct, grid = r.nm("licon_size"), round(r.grid / r.dbu)
    contact = [(g0 + g1) // 2 - ct // 2 for g0, g1 in gates]
    contact = [x - x % grid for x in contact]

    # drain columns, and the gaps A's pad may fill
    drains = range(1, len(cols), 2)
    last = len(cols) - 2
    gaps = [0] if last == 0 or last < drains[-1] else [0, last]

    for gap in gaps:
        for column in reversed(drains):
            right = cols[column + 1] - half - space if column + 1 < len(cols) else width - edge
            y_span = widen(r, cols[column] - half, cols[column] + half, (cols[column - 1] + half + space, right))
            if y_span is None:
                continue
            gap_left = y_span[1] if gap == column else cols[gap] + half
            gap_right = y_span[0] if gap + 1 == column else cols[gap + 1] - half
            a_span = track_gap(r, gap_left, gap_right)
            if a_span is not None and a_span[0] <= contact[gap] and contact[gap] + ct <= a_span[1]:
                return gap, a_span, column, y_span
    return None


def draw(r: Rules, cell: str) -> CellLayout:
    s = SIZES[cell]
    wn, wp, l = (round(s[k] / r.dbu) for k in ("wn", "wp", "l"))
    fingers = s["fingers"]
    seq = _sequence(fingers)

    # find the narrowest width in whole sites that holds the rows and both pins
    sites, x0, (gap, a_span, y_column, y_span) = fit(
        r, cell, row_length(r, seq, l), lambda w, x: _plan(r, w, x, l, fingers))
    c = CellLayout(r, full_name(cell), sites)
    draw_template(c, "logic")

    # draw the finger rows, one gate poly across both (poly.8), and join the gates along the gate-contact row
    nrow = draw_row(c, "n", seq, x0, wn, l)
    prow = draw_row(c, "p", seq, x0, wp, l)
    gates = draw_gates(c, nrow, prow)
    if fingers > 1:
        poly_strap(c, gates[0][0], gates[-1][1], nrow, prow)

    # strap the sources to the rails
    sources = range(0, len(nrow.contacts), 2)
    vgnd = [strap_column(c, nrow, i, 0, 0) for i in sources]
    vpwr = [strap_column(c, prow, i, c.height, c.height) for i in sources]

    # strap each drain column from the n-row to the p-row, Y's widened to its vertical track
    e, half = r.nm("li_enc_licon_dir"), r.nm("li_width") // 2
    y0, y1 = nrow.contact_ys[0][0] - e, prow.contact_ys[-1][1] + e
    drains = range(1, len(nrow.contacts), 2)
    for i in drains:
        x = nrow.contacts[i]
        if i == y_column:
            li_box(c, (y_span[0], y0, y_span[1], y1), "Y")
        else:
            li_box(c, (x - half, y0, x + half, y1))

    # join the drain columns by an li1 bar through the gate-contact row, li.3 clear of the source straps.
    # The bar fills the whole gap between the straps to keep its resistance low, and the cell's met1 stays
    # the rails alone, so the LEF has no OBS.
    if len(drains) > 1:
        space = r.nm("li_space")
        bottom, top = max(b[3] for b in vgnd) + space, min(b[1] for b in vpwr) - space
        if top - bottom < r.nm("li_width"):
            raise ValueError(f"{cell}: no room for the drain bar between the source straps")
        li_box(c, (nrow.contacts[drains[0]], bottom, nrow.contacts[drains[-1]], top))

    # contact the gate beside A's gap and widen its pad to a met1 track
    gate_pad(c, sum(gates[gap]) // 2, a_span, gates[gap], "A")
    return c
