"""NAND family."""
from __future__ import annotations

from .. import full_name
from ..draw.layout import CellLayout
from ..draw.mos import draw_gates, draw_row, place_row, row_length
from ..draw.place import fit
from ..draw.route import gate_pad, jumper, li_box, on_track, strap_column, widen
from ..draw.template import draw_template
from ..rules import Rules
from . import Circuit, Device

# One declaration of sizes, read by CIRCUIT and by draw(). W and L in um.
# Every device is inv_1's, so each input loads like inv_1's. The two-high n-stack then pulls Y down half
# as strong as inv_1, and either pfet alone pulls it up as strong as inv_1.
SIZES = {"nand2_1": {"wn": 0.75, "wp": 1.50, "l": 0.50}}

# Gates B, A. The n-row runs VGND, B, the series node (no contact), A, Y and the p-row runs Y, B, VPWR, A, Y.
# A's nfet is the one next to Y and B's the one next to VGND, which makes A the faster input by the usual
# rule. While B switches with A high, A's nfet joins the series node to Y and B's edge charges or discharges
# both. While A switches with B high, B's nfet keeps the series node near VGND.
# The tt and ss Liberty bear the rule out for a rising Y at every input slew and load, but for a falling Y
# only up to 0.109 ns. From 0.253 ns, the slew of the Verilog specify point, B is the faster input there.
NSEQ = "cgugc"
PSEQ = "cgcgc"


def _circuit(cell: str) -> Circuit:
    s = SIZES[cell]
    n = {"model": "nfet", "b": "VNB", "w_um": s["wn"], "l_um": s["l"]}
    p = {"model": "pfet", "b": "VPB", "w_um": s["wp"], "l_um": s["l"]}
    return Circuit(
        cell=cell,
        ports=("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"),
        devices=(
            Device("MN0", d="Y", g="A", s="series", **n),
            Device("MN1", d="series", g="B", s="VGND", **n),
            Device("MP0", d="Y", g="A", s="VPWR", **p),
            Device("MP1", d="Y", g="B", s="VPWR", **p),
        ),
        function="!(A&B)",
        inputs=("A", "B"),
        outputs=("Y",),
    )


CIRCUITS = {name: _circuit(name) for name in SIZES}


def _contact(r: Rules, gate: tuple[int, int]) -> tuple[int, int]:
    """The x span of a gate's contact, on the grid as gate_contact() draws it."""
    ct, grid = r.nm("licon_size"), round(r.grid / r.dbu)
    left = sum(gate) // 2 - ct // 2
    left -= left % grid
    return left, left + ct


def _plan(r: Rules, width: int, x0: int, l: int):
    """The B pad, A pad and Y strap x spans with the diffusion's left edge at X0 in a cell WIDTH nm wide, or
    None.

    Both pads lie in the gate-contact row, where the only other li1 is Y's strap at the last column. B's pad
    keeps li.3 in x from the VGND strap, whose top lies less than li.3 below the pads. The middle column has
    no li1 there, because the n-side is the bare series node and the VPWR strap rises from the p-row. li1
    other than the rails keeps half of li.3 from the side edges.
    """
    half, space, edge = r.nm("li_width") // 2, r.nm("li_space"), r.nm("li_space") // 2
    cols, gates, _ = place_row(r, PSEQ, x0, l)
    b_contact, a_contact = _contact(r, gates[0]), _contact(r, gates[1])
    b_span = widen(r, *b_contact, (cols[0] + half + space, a_contact[0] - space))
    y_span = widen(r, cols[2] - half, cols[2] + half, (a_contact[1] + space, width - edge))
    if b_span is None or y_span is None:
        return None
    a_span = widen(r, *a_contact, (b_span[1] + space, y_span[0] - space))
    return None if a_span is None else (b_span, a_span, y_span)


def draw(r: Rules, cell: str) -> CellLayout:
    s = SIZES[cell]
    wn, wp, l = (round(s[k] / r.dbu) for k in ("wn", "wp", "l"))

    # find the narrowest width in whole sites that holds the rows and the three pins
    sites, x0, (b_span, a_span, y_span) = fit(r, cell, row_length(r, PSEQ, l), lambda w, x: _plan(r, w, x, l))
    c = CellLayout(r, full_name(cell), sites)
    draw_template(c, "logic")

    # draw the rows, one gate poly across both for each input
    nrow = draw_row(c, "n", NSEQ, x0, wn, l)
    prow = draw_row(c, "p", PSEQ, x0, wp, l)
    gates = draw_gates(c, nrow, prow)

    # strap the sources to the rails
    strap_column(c, nrow, 0, 0, 0)
    strap_column(c, prow, 1, c.height, c.height)

    # strap Y's n-drain to the p-drain above it, widened to its vertical track as the pin
    e = r.nm("li_enc_licon_dir")
    li_box(c, (y_span[0], nrow.contact_ys[0][0] - e, y_span[1], prow.contact_ys[-1][1] + e), "Y")

    # contact the gates, each pad on a met1 track
    gate_pad(c, sum(gates[0]) // 2, b_span, gates[0], "B")
    gate_pad(c, sum(gates[1]) // 2, a_span, gates[1], "A")

    # join the first p-drain to Y on met1, on the highest track over its strap. li1 cannot pass there,
    # because the VPWR strap fills the p-row and the pads fill the gate-contact row.
    middle = (prow.y0 + prow.y1) // 2
    strap = strap_column(c, prow, 0, middle, middle)
    m = r.nm("mcon_size") // 2
    y = on_track(c, strap[1] + m, strap[3] - m, "m1_pitch", "m1_offset")[-1]
    jumper(c, y, [prow.contacts[0], prow.contacts[2]])
    return c
