"""Well and substrate tap cell."""
from __future__ import annotations

from .. import full_name
from ..draw.layout import CellLayout
from ..draw.template import draw_template
from ..rules import Rules
from . import Circuit

# tap_1 ties the n-well to VPWR and the substrate to VGND, so its only ports are the rails
CIRCUITS = {"tap_1": Circuit(cell="tap_1", ports=("VGND", "VPWR"), devices=(), kind="tap")}


def draw(r: Rules, cell: str) -> CellLayout:
    c = CellLayout(r, full_name(cell), 1)
    draw_template(c, "tap")
    ct = r.nm("licon_size")
    x = r.nm("vtrack_offset") - ct // 2
    if min(x, c.width - x - ct) < r.nm("licon_tap_enc_dir"):
        raise ValueError(f"{cell}: the tap strip does not enclose its licon by licon.7")

    # draw both strips on the rail lines, each with one licon under the rail's mcon
    for bottom, top in ((r.nm("ptap_bottom"), r.nm("ptap_top")), (r.nm("ntap_bottom"), r.nm("ntap_top"))):
        if top - bottom < ct:
            raise ValueError(f"{cell}: a tap strip {top - bottom} nm tall cannot hold a licon")
        c.box("tap", 0, bottom, c.width, top)
        y = (bottom + top) // 2 - ct // 2
        c.box("licon1", x, y, x + ct, y + ct)
    return c
