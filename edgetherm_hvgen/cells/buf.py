"""Buffer family."""
from __future__ import annotations

from .. import full_name
from ..draw.layout import CellLayout
from ..draw.mos import draw_gates, draw_row, place_row, row_length
from ..draw.place import fit
from ..draw.route import gate_pad, jumper, li_box, on_track, poly_strap, strap_column, track_gap, widen
from ..draw.template import draw_template
from ..rules import Rules
from . import Circuit, Device

# One declaration of sizes, read by CIRCUIT and by draw(). W and L in um, and the finger count of each stage.
# Every finger is inv_1's, because a row is one diffusion of one width. buf_2's first stage is one finger
# and its second two, so A loads like inv_1's input and X drives twice inv_1.
#
# buf_8's first stage has the least delay from inv_1's input to X with inv_1 driving A, at tt, 3.3 V,
# 25 C, 0.253 ns input slew, plain devices with no junction capacitance. The 60 fF load is a select spine
# of eight SEL inputs of about 4.3 fF and their wire. Four fingers take 21 sites, past the 20 of the
# kit's 3.3 V buf_8. Three fingers have the least mean delay at 60 fF and fit, so buf_8 takes three.
# Made by `.venv/bin/python benches/buf8_first_stage.py`, mean of rise and fall in ns.
#
#   k  sites   60 fF   8 x 150 fF
#   1  15.9    0.4650  1.4907
#   2  17.5    0.3905  1.3958
#   3  19.1    0.3865  1.3873
#   4  20.7    0.3981  1.3973
SIZES = {
    "buf_2": {"wn": 0.75, "wp": 1.50, "l": 0.50, "first": 1, "second": 2},
    "buf_8": {"wn": 0.75, "wp": 1.50, "l": 0.50, "first": 3, "second": 8},
}


def _seq(cell: str) -> str:
    """The row sequence, the first stage's drains on the even columns before the shared source and X on
    the even columns after it.

    buf_2 runs stage 1 drain, A gate, shared source, stage 2 gate, X drain, stage 2 gate, source.
    """
    first, second = SIZES[cell]["first"], SIZES[cell]["second"]
    if first % 2 == 0 or second % 2:
        raise ValueError(f"{cell}: the first stage needs an odd finger count and the second an even one")
    return "c" + "gc" * (first + second)


def _circuit(cell: str) -> Circuit:
    s = SIZES[cell]
    n = {"model": "nfet", "s": "VGND", "b": "VNB", "w_um": s["wn"], "l_um": s["l"]}
    p = {"model": "pfet", "s": "VPWR", "b": "VPB", "w_um": s["wp"], "l_um": s["l"]}

    # name each stage's n fingers, then its p fingers, counting on from the stage before
    devices = []
    for start, count, d, g in ((0, s["first"], "mid", "A"), (s["first"], s["second"], "X", "mid")):
        devices += [Device(f"MN{start + i}", d=d, g=g, **n) for i in range(count)]
        devices += [Device(f"MP{start + i}", d=d, g=g, **p) for i in range(count)]
    return Circuit(
        cell=cell,
        ports=("A", "VGND", "VNB", "VPB", "VPWR", "X"),
        devices=tuple(devices),
        function="A",
        inputs=("A",),
        outputs=("X",),
    )


CIRCUITS = {name: _circuit(name) for name in SIZES}


def _plan(r: Rules, cell: str, width: int, x0: int, l: int):
    """A's gate, the A pad, stage 2 gate pad and X strap x spans with the diffusion's left edge at X0, or None.

    A's pad fills the first gap between two stage 1 columns that holds a track. The stage 2 gate pad fills
    the gap between the shared source strap and the first X strap, so it needs no vertical track of its own.
    """
    first = SIZES[cell]["first"]
    half, space, edge = r.nm("li_width") // 2, r.nm("li_space"), r.nm("li_space") // 2
    cols, gates, _ = place_row(r, _seq(cell), x0, l)
    gaps = [(i, track_gap(r, cols[i] + half, cols[i + 1] - half)) for i in range(first)]
    a_gate, a_span = next(((i, span) for i, span in gaps if span), (None, None))
    contact = sum(gates[first]) // 2 + r.nm("licon_size") // 2
    room = (contact + space, min(cols[first + 2] - half - space, width - edge))
    x_span = widen(r, cols[first + 1] - half, cols[first + 1] + half, room)
    if a_span is None or x_span is None:
        return None
    return a_gate, a_span, (cols[first] + half + space, x_span[0] - space), x_span


def draw(r: Rules, cell: str) -> CellLayout:
    s = SIZES[cell]
    first, second = s["first"], s["second"]
    wn, wp, l = (round(s[k] / r.dbu) for k in ("wn", "wp", "l"))
    seq = _seq(cell)
    sites, x0, (a_gate, a_span, mid_span, x_span) = fit(r, cell, row_length(r, seq, l),
                                                        lambda w, x: _plan(r, cell, w, x, l))
    c = CellLayout(r, full_name(cell), sites)
    draw_template(c, "logic")

    # draw the rows and join each stage's gates along the gate-contact row
    nrow = draw_row(c, "n", seq, x0, wn, l)
    prow = draw_row(c, "p", seq, x0, wp, l)
    gates = draw_gates(c, nrow, prow)
    if first > 1:
        poly_strap(c, gates[0][0], gates[first - 1][1], nrow, prow)
    poly_strap(c, gates[first][0], gates[-1][1], nrow, prow)

    # strap the sources on the odd columns to the rails
    for i in range(1, len(nrow.contacts), 2):
        strap_column(c, nrow, i, 0, 0)
        strap_column(c, prow, i, c.height, c.height)

    # join the drains of each stage, the first X strap widened to its vertical track as the pin
    e, half = r.nm("li_enc_licon_dir"), r.nm("li_width") // 2
    y0, y1 = nrow.contact_ys[0][0] - e, prow.contact_ys[-1][1] + e
    mids = [li_box(c, (x - half, y0, x + half, y1)) for x in nrow.contacts[0:first:2]]
    li_box(c, (x_span[0], y0, x_span[1], y1), "X")
    xs = nrow.contacts[first + 3::2]
    for x in xs:
        li_box(c, (x - half, y0, x + half, y1))

    # join the X straps by a bar across the source columns' gap in the gate-contact row, li.3 clear of the
    # source straps above and below
    if xs:
        space = r.nm("li_space")
        bar = (nrow.contact_ys[-1][1] + e + space, prow.contact_ys[0][0] - e - space)
        li_box(c, (x_span[0], bar[0], xs[-1] + half, bar[1]))

    # contact the gates, A on a met1 track
    gate_pad(c, sum(gates[a_gate]) // 2, a_span, gates[a_gate], "A")
    pad = gate_pad(c, sum(gates[first]) // 2, mid_span, gates[first])

    # carry the stage 1 output to the stage 2 gate pad on met1, on the lowest track over its straps. li1
    # cannot pass there, because the stage 1 source straps fill both rows and A's pad the gate-contact row.
    m = r.nm("mcon_size") // 2
    y = on_track(c, mids[0][1] + m, pad[3] - m, "m1_pitch", "m1_offset")[0]
    li_box(c, (mid_span[0], y - m, mid_span[1], pad[1]))
    jumper(c, y, nrow.contacts[0:first:2] + [sum(gates[first]) // 2])
    return c
