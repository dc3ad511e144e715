"""Tie cell family."""
from __future__ import annotations

from .. import full_name
from ..draw.layout import CellLayout
from ..draw.mos import draw_row, place_row, row_length
from ..draw.place import fit
from ..draw.route import li_box, poly_contact, strap_column, widen
from ..draw.template import draw_template
from ..rules import Rules
from . import Circuit, Device

# One declaration of sizes, read by CIRCUIT and by draw(). W and L in um.
# The pfet pulls HI to VPWR with its gate on LO, and the nfet pulls LO to VGND with its gate on HI. Each
# output holds the other's gate at its rail, and no gate sits on a rail. Once HI and LO settle, the devices
# carry only leakage and the charge of the gates that the outputs feed, and they need no strength.
# The nfet's gate is contacted below the n-row and the pfet's above the p-row, and two li1 bands between
# the rows carry each output to the gate it drives. W 0.58 um is the widest row that takes one contact a
# column, because a second contact lifts the column straps into the bands' li.3 room. L is the kit's minimum.
SIZES = {"conb_1": {"wn": 0.58, "wp": 0.58, "l": 0.50}}

# Both rows run one contact column, the gate and another column. The n-row runs VGND, gate, LO and the
# p-row runs HI, gate, VPWR.
SEQ = "cgc"


def _circuit(cell: str) -> Circuit:
    s = SIZES[cell]
    return Circuit(
        cell=cell,
        ports=("HI", "LO", "VGND", "VNB", "VPB", "VPWR"),
        devices=(
            Device("MN0", "nfet", d="LO", g="HI", s="VGND", b="VNB", w_um=s["wn"], l_um=s["l"]),
            Device("MP0", "pfet", d="HI", g="LO", s="VPWR", b="VPB", w_um=s["wp"], l_um=s["l"]),
        ),
        outputs=("HI", "LO"),
        functions=(("HI", "1"), ("LO", "0")),
    )


CIRCUITS = {name: _circuit(name) for name in SIZES}


def _plan(r: Rules, x0: int, l: int):
    """The x span of the HI and LO strips and the gate contacts' centre with the diffusion's left edge at
    X0, or None.

    The HI strip runs over the nfet gate down to its contact below the n-row, and the LO strip over the
    pfet gate up to its contact above the p-row. Both strips lie on one vertical track, li.3 clear of the
    column straps either side, and each contact must keep licon.8a inside its gate's poly.
    """
    half, space = r.nm("li_width") // 2, r.nm("li_space")
    ct, enc, grid = r.nm("licon_size"), r.nm("licon_poly_enc_dir"), round(r.grid / r.dbu)
    cols, ((g0, g1),), _ = place_row(r, SEQ, x0, l)
    centre = (g0 + g1) // 2
    strip = widen(r, centre - half, centre + half, (cols[0] + half + space, cols[1] - half - space))
    if strip is None:
        return None

    # centre the contact on the strip, within the gate's poly
    x = (strip[0] + strip[1]) // 2
    x -= (x - ct // 2) % grid
    if x - ct // 2 < max(strip[0], g0 + enc) or x + ct // 2 > min(strip[1], g1 - enc):
        return None
    return strip, x


def draw(r: Rules, cell: str) -> CellLayout:
    s = SIZES[cell]
    wn, wp, l = (round(s[k] / r.dbu) for k in ("wn", "wp", "l"))
    sites, x0, (strip, contact_x) = fit(r, cell, row_length(r, SEQ, l), lambda w, x: _plan(r, x, l))
    c = CellLayout(r, full_name(cell), sites)
    draw_template(c, "logic")
    width, space, e = r.nm("li_width"), r.nm("li_space"), r.nm("li_enc_licon_dir")
    half, ct, rail = width // 2, r.nm("licon_size"), r.nm("rail_li1_width") // 2

    # draw the rows
    nrow = draw_row(c, "n", SEQ, x0, wn, l)
    prow = draw_row(c, "p", SEQ, x0, wp, l)
    ((g0, g1),) = nrow.gates
    left, right = nrow.contacts

    # strap the sources to the rails
    vgnd = strap_column(c, nrow, 0, 0, 0)
    vpwr = strap_column(c, prow, 1, c.height, c.height)

    # place HI's band li.3 over the VGND strap and LO's band li.3 under the VPWR strap
    hi_band = (vgnd[3] + space, vgnd[3] + space + width)
    lo_band = (vpwr[1] - space - width, vpwr[1] - space)
    if lo_band[0] - hi_band[1] < space:
        raise ValueError(f"{cell}: no li.3 room for the HI and LO bands between the rows")

    # place each gate contact li.3 from its rail's li1, with li.5 below or above it
    hi_contact = rail + space + e
    lo_contact = c.height - rail - space - e - ct
    if nrow.y0 - (hi_contact + ct) < r.nm("pc_to_diff"):
        raise ValueError(f"{cell}: the HI gate contact comes within licon.14 of the n-row")
    if lo_contact - prow.y1 < r.nm("pc_to_pdiff"):
        raise ValueError(f"{cell}: the LO gate contact comes within licon.9 of the p-row")

    # draw each gate's poly from its row to its contact, one poly.2 apart between the rows
    poly_enc, ext = r.nm("licon_poly_enc"), r.nm("poly_ext_gate")
    n_poly = (g0, hi_contact - poly_enc, g1, nrow.y1 + ext)
    p_poly = (g0, prow.y0 - ext, g1, lo_contact + ct + poly_enc)
    if p_poly[1] - n_poly[3] < r.nm("poly_space"):
        raise ValueError(f"{cell}: the two gates' poly come within poly.2 between the rows")
    c.box("poly", *n_poly)
    c.box("poly", *p_poly)
    poly_contact(c, contact_x, hi_contact)
    poly_contact(c, contact_x, lo_contact)

    # wire HI from the p-drain down its column, along its band and down the strip to the nfet gate
    strap_column(c, prow, 0, hi_band[0], hi_band[0])
    li_box(c, (left - half, hi_band[0], strip[1], hi_band[1]))
    li_box(c, (strip[0], hi_contact - e, strip[1], hi_band[1]), "HI")

    # wire LO from the n-drain up its column, along its band and up the strip to the pfet gate
    strap_column(c, nrow, 1, lo_band[1], lo_band[1])
    li_box(c, (strip[0], lo_band[0], right + half, lo_band[1]))
    li_box(c, (strip[0], lo_band[0], strip[1], lo_contact + ct + e), "LO")
    return c
