"""Inverter family."""
from __future__ import annotations

from .. import full_name
from ..draw.layout import CellLayout
from ..draw.mos import draw_row, row_length
from ..draw.route import gate_contact, reach_track, strap_column
from ..draw.template import draw_template
from ..rules import Rules
from . import Circuit, Device

# One declaration of sizes, read by CIRCUIT and by draw(). W and L in um.
SIZES = {"inv_1": {"wn": 0.75, "wp": 1.50, "l": 0.50}}

# Widest cell tried past the narrowest one that the diffusion fits
EXTRA_SITES = 2


def _circuit(cell: str) -> Circuit:
    s = SIZES[cell]
    return Circuit(
        cell=cell,
        ports=("A", "VGND", "VNB", "VPB", "VPWR", "Y"),
        devices=(
            Device("MN0", "nfet", d="Y", g="A", s="VGND", b="VNB", w_um=s["wn"], l_um=s["l"]),
            Device("MP0", "pfet", d="Y", g="A", s="VPWR", b="VPB", w_um=s["wp"], l_um=s["l"]),
        ),
        function="!A",
        inputs=("A",),
        outputs=("Y",),
    )


CIRCUITS = {name: _circuit(name) for name in SIZES}


def _plan(r: Rules, width: int, length: int) -> tuple[int, tuple[int, int], tuple[int, int]] | None:
    """Place the diffusion in a cell WIDTH nm wide: (left edge, A pad x span, Y strap x span), or None.

    The source column sits left, the drain column right and the gate contact between. Each pin must hold
    an mcon on a vertical track, and li1 other than the rails keeps half of li.3 from the side edges, so
    that abutting cells keep li.3 between their wiring. The placement nearest the centre wins.
    """
    inset, grid = r.nm("diff_side_inset"), round(r.grid / r.dbu)
    half_li, space = r.nm("li_width") // 2, r.nm("li_space")
    ct, enc = r.nm("licon_size"), r.nm("licon_diff_enc_dir")
    best = None
    for x0 in range(inset, width - inset - length + 1, grid):
        source = x0 + enc + ct // 2
        drain = x0 + length - enc - ct // 2
        y_span = reach_track(r, drain - half_li, drain + half_li, "vtrack_pitch", "vtrack_offset")
        a_lo, a_hi = source + half_li + space, y_span[0] - space
        if y_span[1] > width - space // 2 or a_hi <= a_lo:
            continue
        a_span = reach_track(r, a_lo, a_hi, "vtrack_pitch", "vtrack_offset")
        if a_span != (a_lo, a_hi):
            continue
        score = abs(2 * x0 + length - width)
        if best is None or score < best[0]:
            best = (score, x0, a_span, y_span)
    return None if best is None else best[1:]


def draw(r: Rules, cell: str) -> CellLayout:
    s = SIZES[cell]
    wn, wp, l = (round(s[k] / r.dbu) for k in ("wn", "wp", "l"))
    site = r.nm("site_width")

    # find the narrowest width in whole sites that holds the rows and both pins
    length = row_length(r, "cgc", l)
    narrowest = -(-(length + 2 * r.nm("diff_side_inset")) // site)
    for sites in range(narrowest, narrowest + EXTRA_SITES + 1):
        plan = _plan(r, sites * site, length)
        if plan:
            break
    else:
        raise ValueError(f"{cell}: no placement up to {narrowest + EXTRA_SITES} sites holds both pins")
    x0, (a_lo, a_hi), (y_lo, y_hi) = plan
    c = CellLayout(r, full_name(cell), sites)
    draw_template(c, "logic")

    # draw the finger rows and one gate poly across both (poly.8)
    nrow = draw_row(c, "n", "cgc", x0, wn, l)
    prow = draw_row(c, "p", "cgc", x0, wp, l)
    gx0, gx1 = nrow.gates[0]
    ext = r.nm("poly_ext_gate")
    c.box("poly", gx0, nrow.y0 - ext, gx1, prow.y1 + ext)

    # strap the sources to the rails
    strap_column(c, nrow, 0, 0, 0)
    strap_column(c, prow, 0, c.height, c.height)

    # join the drains by the output strap, widened to its vertical track
    e = r.nm("li_enc_licon_dir")
    y0, y1 = nrow.contact_ys[0][0] - e, prow.contact_ys[-1][1] + e
    c.box("li1", y_lo, y0, y_hi, y1)
    c.pin("li1", "Y", y_lo, y0, y_hi, y1)

    # contact the gate and widen its pad to a met1 track
    pc = gate_contact(c, (gx0 + gx1) // 2)
    if pc[0] < a_lo or pc[2] > a_hi or min(pc[0] - gx0, gx1 - pc[2]) < r.nm("licon_poly_enc"):
        raise ValueError(f"{cell}: the gate contact does not fit between the straps")
    p0, p1 = reach_track(r, pc[1] - e, pc[3] + e, "m1_pitch", "m1_offset")
    c.box("li1", a_lo, p0, a_hi, p1)
    c.pin("li1", "A", a_lo, p0, a_hi, p1)
    return c
