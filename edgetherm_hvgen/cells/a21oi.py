"""AND-OR-invert family."""
from __future__ import annotations

from .. import full_name
from ..draw.layout import CellLayout
from ..draw.mos import draw_gates, draw_row, place_row, row_length
from ..draw.place import fit
from ..draw.route import gate_pad, jumper, li_box, on_track, poly_strap, strap_column, widen
from ..draw.template import draw_template
from ..rules import Rules
from . import Circuit, Device

# One declaration of sizes, read by CIRCUIT and by draw(). W and L in um.
# Every device is inv_1's, so each input loads like inv_1's. The two-high stacks then drive half as strong
# as inv_1, as the kit's a21oi_1 keeps its inverter's widths.
SIZES = {"a21oi_1": {"wn": 0.75, "wp": 1.50, "l": 0.50}}

# Gates A1, A2, B1. The n-row runs VGND, A1, the series node (no contact), A2, Y, B1, VGND and the p-row runs
# stack, A1, VPWR, A2, stack, B1, Y.
# A2's nfet is the one next to Y and A1's the one next to VGND. While A1 switches with A2 high, A2's nfet
# joins the series node to Y, so A1's edge also charges or discharges that node and A1's arc is the slower.
# The tt and ss Liberty show this for a rising Y at every input slew and load, and for a falling Y only up
# to 0.109 ns. From 0.253 ns, the slew of the Verilog specify point, A2's falling arc is the slower.
NSEQ = "cgugcgc"
PSEQ = "cgcgcgc"


def _circuit(cell: str) -> Circuit:
    s = SIZES[cell]
    n = {"model": "nfet", "b": "VNB", "w_um": s["wn"], "l_um": s["l"]}
    p = {"model": "pfet", "b": "VPB", "w_um": s["wp"], "l_um": s["l"]}
    return Circuit(
        cell=cell,
        ports=("A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"),
        devices=(
            Device("MN0", d="series", g="A1", s="VGND", **n),
            Device("MN1", d="Y", g="A2", s="series", **n),
            Device("MN2", d="Y", g="B1", s="VGND", **n),
            Device("MP0", d="stack", g="A1", s="VPWR", **p),
            Device("MP1", d="stack", g="A2", s="VPWR", **p),
            Device("MP2", d="Y", g="B1", s="stack", **p),
        ),
        function="!((A1&A2)|B1)",
        inputs=("A1", "A2", "B1"),
        outputs=("Y",),
    )


CIRCUITS = {name: _circuit(name) for name in SIZES}


def _plan(r: Rules, width: int, x0: int, l: int):
    """Pin x spans and B1's contact centre with the diffusion's left edge at X0, or None.

    The A1 and A2 pads share the gap between the columns either side of the series node, which has no li1.
    Y's gate-contact row wire takes the place of B1's contact over the B1 gate, so B1's poly runs along the
    gate-contact row past the last column to a contact there. That poly and its npc keep half of poly.2
    and npc.2 from the right edge.
    """
    half, space, edge = r.nm("li_width") // 2, r.nm("li_space"), r.nm("li_space") // 2
    ct = r.nm("licon_size")
    cols, gates, _ = place_row(r, PSEQ, x0, l)
    a1 = sum(gates[0]) // 2
    a1_span = widen(r, a1 - ct // 2, a1 + ct // 2, (cols[0] + half + space, cols[2] - half - space))
    if a1_span is None:
        return None
    a2 = sum(gates[1]) // 2
    a2_span = widen(r, a2 - ct // 2, a2 + ct // 2, (a1_span[1] + space, cols[2] - half - space))
    y_span = widen(r, cols[3] - half, cols[3] + half, (cols[2] + half + space, cols[3] + half))
    if a2_span is None or y_span is None:
        return None
    b1 = y_span[1] + space + ct // 2
    right = min(width - r.nm("poly_space") // 2 - r.nm("licon_poly_enc_dir"),
                width - r.nm("npc_space") // 2 - r.nm("npc_enc_pc"))
    if b1 + ct // 2 > right:
        return None
    b1_span = widen(r, b1 - ct // 2, b1 + ct // 2, (b1 - ct // 2, width - edge))
    return None if b1_span is None else (a1_span, a2_span, y_span, b1, b1_span)


def draw(r: Rules, cell: str) -> CellLayout:
    s = SIZES[cell]
    wn, wp, l = (round(s[k] / r.dbu) for k in ("wn", "wp", "l"))
    sites, x0, (a1_span, a2_span, y_span, b1, b1_span) = fit(
        r, cell, row_length(r, PSEQ, l), lambda w, x: _plan(r, w, x, l))
    c = CellLayout(r, full_name(cell), sites)
    draw_template(c, "logic")

    # draw the rows, and B1's poly along the gate-contact row to its contact past the last column
    nrow = draw_row(c, "n", NSEQ, x0, wn, l)
    prow = draw_row(c, "p", PSEQ, x0, wp, l)
    gates = draw_gates(c, nrow, prow)
    ct = r.nm("licon_size")
    b1_poly = (gates[2][0], b1 + ct // 2 + r.nm("licon_poly_enc_dir"))
    poly_strap(c, *b1_poly, nrow, prow)

    # strap the sources to the rails
    vgnd = [strap_column(c, nrow, i, 0, 0) for i in (0, 3)]
    strap_column(c, prow, 1, c.height, c.height)

    # contact the gates, each pad on a met1 track
    gate_pad(c, sum(gates[0]) // 2, a1_span, gates[0], "A1")
    gate_pad(c, sum(gates[1]) // 2, a2_span, gates[1], "A2")
    gate_pad(c, b1, b1_span, b1_poly, "B1")

    # join Y's n-drain to its p-drain by a wire along the gate-contact row, li.3 clear of the straps
    space, width, half = r.nm("li_space"), r.nm("li_width"), r.nm("li_width") // 2
    middle = (prow.y0 + prow.y1) // 2
    stack = [strap_column(c, prow, i, middle, middle) for i in (0, 2)]
    bottom = vgnd[1][3] + space
    if bottom + width + space > stack[1][1]:
        raise ValueError(f"{cell}: no room for Y's wire between the n-straps and the stack strap")
    strap_column(c, nrow, 2, bottom + width, bottom + width)
    li_box(c, (nrow.contacts[2] - half, bottom, y_span[0], bottom + width))
    e = r.nm("li_enc_licon_dir")
    li_box(c, (y_span[0], bottom, y_span[1], prow.contact_ys[-1][1] + e), "Y")

    # join the stack node's two p-columns on met1, on the highest track over both straps. li1 cannot pass
    # there, because the A1 and A2 pads fill the gate-contact row and the VPWR strap fills the p-row.
    m = r.nm("mcon_size") // 2
    y = on_track(c, stack[0][1] + m, stack[0][3] - m, "m1_pitch", "m1_offset")[-1]
    jumper(c, y, [prow.contacts[0], prow.contacts[2]])
    return c
