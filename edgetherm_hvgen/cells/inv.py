"""Inverter family: Y = !A. Drive grows by fingers (inv_2 and inv_4 come with the rest of the release)."""
from __future__ import annotations

from .. import full_name
from ..draw.layout import CellLayout
from ..draw.mos import draw_row, row_length
from ..draw.route import gate_contact, on_track, strap_column
from ..draw.template import draw_template
from ..rules import Rules
from . import Circuit, Device

# One declaration of sizes, read by CIRCUIT and by draw(). W and L in um.
SIZES = {"inv_1": {"wn": 0.75, "wp": 1.50, "l": 0.50}}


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


def draw(r: Rules, cell: str) -> CellLayout:
    s = SIZES[cell]
    wn, wp, l = (round(s[k] / r.dbu) for k in ("wn", "wp", "l"))
    # width: the diffusion plus the n-diffusion keep-out from both side edges, in whole sites
    probe = CellLayout(r, full_name(cell), 1)
    length = row_length(probe, "cgc", l)
    keep = r.nm("ndiff_edge_keepout")
    site = r.nm("site_width")
    sites = -(-(length + 2 * keep) // site)
    c = CellLayout(r, full_name(cell), sites)
    # place the diffusion so the output (drain, right column) lies on a vertical track
    lo, hi = keep, c.width - keep - length
    drain_off = length - r.nm("licon_diff_enc_dir") - r.nm("licon_size") // 2
    best = None
    for t in on_track(c, lo + drain_off, hi + drain_off, "vtrack_pitch", "vtrack_offset"):
        x0 = t - drain_off
        score = abs(2 * x0 + length - c.width)
        if best is None or score < best[0]:
            best = (score, x0)
    if best is None:
        raise ValueError(f"{cell}: no placement puts the output on a vertical track")
    x0 = best[1]
    draw_template(c, "logic")
    nrow = draw_row(c, "n", "cgc", x0, wn, l)
    prow = draw_row(c, "p", "cgc", x0, wp, l)
    # one gate poly from below the n finger to above the p finger (poly.8)
    gx0, gx1 = nrow.gates[0]
    ext = r.nm("poly_ext_gate")
    c.box("poly", gx0, nrow.y0 - ext, gx1, prow.y1 + ext)
    # sources to the rails, drains joined by the output strap
    sn = strap_column(c, nrow, 0, 0, 0)
    sp = strap_column(c, prow, 0, c.height, c.height)
    y = strap_column(c, nrow, 1, nrow.contact_ys[0][0], prow.contact_ys[-1][1] + r.nm("li_enc_licon_dir"))
    # gate contact and input pad between the straps, li.3 from each
    sp_ = r.nm("li_space")
    pad_x0, pad_x1 = max(sn[2], sp[2]) + sp_, y[0] - sp_
    pc = gate_contact(c, (gx0 + gx1) // 2)
    if pc[0] < pad_x0 or pc[2] > pad_x1 or pc[0] - gx0 < r.nm("licon_poly_enc") or gx1 - pc[2] < r.nm("licon_poly_enc"):
        raise ValueError(f"{cell}: gate contact does not fit between the straps")
    e = r.nm("li_enc_licon_dir")
    c.box("li1", pad_x0, pc[1] - e, pad_x1, pc[3] + e)
    c.pin("li1", "A", pad_x0, pc[1] - e, pad_x1, pc[3] + e)
    c.pin("li1", "Y", *y)
    return c
