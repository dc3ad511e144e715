"""tap_1: ties the n-well to VPWR and the substrate to VGND; one site wide, ports VPWR and VGND (DR2)."""
from __future__ import annotations

from .. import full_name
from ..draw.layout import CellLayout
from ..draw.template import draw_template
from ..rules import Rules
from . import Circuit

CIRCUITS = {"tap_1": Circuit(cell="tap_1", ports=("VGND", "VPWR"), devices=(), kind="tap")}


def draw(r: Rules, cell: str) -> CellLayout:
    c = CellLayout(r, full_name(cell), 1)
    draw_template(c, "tap")
    x0, x1 = r.nm("tap_x0"), r.nm("tap_x1")
    ct = r.nm("licon_size")
    enc = r.nm("licon_tap_enc_dir")
    e = r.nm("li_enc_licon_dir")
    cx0 = (x0 + x1) // 2 - ct // 2
    cx0 -= cx0 % c.grid
    for (y0, y1, rail_y) in ((r.nm("ptap_bottom"), r.nm("ptap_top"), 0),
                             (r.nm("ntap_bottom"), r.nm("ntap_top"), c.height)):
        c.box("tap", x0, y0, x1, y1)
        cy0 = y0 + enc
        c.box("licon1", cx0, cy0, cx0 + ct, cy0 + ct)
        lo, hi = min(rail_y, cy0 - e), max(rail_y, cy0 + ct + e)
        c.box("li1", cx0, lo, cx0 + ct, hi)
    return c
