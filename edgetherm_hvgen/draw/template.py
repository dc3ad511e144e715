"""The row template: outline, rails, n-well, hvi, implant bands and the MV N+ tip-implant band.

Every cell puts these at the same y values (rules/sky130_hv.toml [template]), so cells abut in a row and
rows flip about either rail. Layers run the full cell width, edge to edge, so abutting cells merge them.
"""
from __future__ import annotations

from .layout import CellLayout


def draw_rails(c: CellLayout) -> None:
    r = c.r
    W, H = c.width, c.height
    hw = r.nm("rail_width") // 2
    hl = r.nm("rail_li1_width") // 2
    m = r.nm("mcon_size") // 2
    pitch = r.nm("rail_mcon_pitch")
    for net, y in (("VGND", 0), ("VPWR", H)):
        c.box("met1", 0, y - hw, W, y + hw)
        c.box("li1", 0, y - hl, W, y + hl)
        x = r.nm("vtrack_offset")
        while x + m <= W:
            c.box("mcon", x - m, y - m, x + m, y + m)
            x += pitch
        c.pin("met1", net, 0, y - hw, W, y + hw)


def draw_wells(c: CellLayout, overhang: int = 0) -> None:
    """Outline, n-well, hvi and the tip-implant band. OVERHANG (the tap cell's) widens n-well and hvi
    past both side edges."""
    r = c.r
    W = c.width
    c.box("prboundary", 0, 0, W, c.height)
    c.box("nwell", -overhang, r.nm("nwell_bottom"), W + overhang, r.nm("nwell_top"))
    c.box("hvi", -overhang, r.nm("hvi_bottom"), W + overhang, r.nm("hvi_top"))
    c.box("hvntm", 0, r.nm("hvntm_bottom"), W, r.nm("hvntm_top"))


def draw_logic_implants(c: CellLayout) -> None:
    """nsdm under the n-devices, psdm over the p-devices, meeting at implant_split."""
    r = c.r
    s = r.nm("implant_split")
    c.box("nsdm", 0, 0, c.width, s)
    c.box("psdm", 0, s, c.width, c.height)


def draw_tap_implants(c: CellLayout) -> None:
    """The tap cell: psdm over its p-tap and nsdm over its n-tap, the bands elsewhere.

    Each patch spans the full width and is at least implant_width tall; each of the cell's band pieces is too,
    so nsdm and psdm keep nsdm.1/psdm.1 spacing to the neighbours' bands of their own type.
    """
    r = c.r
    W, H = c.width, c.height
    s = r.nm("implant_split")
    pt = r.nm("ptap_psdm_top")
    nb = r.nm("ntap_nsdm_bottom")
    c.box("psdm", 0, 0, W, pt)
    c.box("nsdm", 0, pt, W, s)
    c.box("psdm", 0, s, W, nb)
    c.box("nsdm", 0, nb, W, H)


def draw_body_ports(c: CellLayout) -> None:
    """VPB on the n-well and VNB on the substrate, as port labels (logic cells: separate-tap policy)."""
    r = c.r
    W = c.width
    nb = r.nm("nwell_bottom")
    c.box("nwell_pin", 0, nb, W, c.height)
    c.text("nwell_pin", "VPB", W // 2, (nb + c.height) // 2)
    c.text("nwell_label", "VPB", W // 2, (nb + c.height) // 2)
    c.box("pwell_pin", 0, 0, W, nb)
    c.text("pwell_pin", "VNB", W // 2, nb // 2)
    c.text("pwell_label", "VNB", W // 2, nb // 2)


def draw_template(c: CellLayout, kind: str) -> None:
    if kind not in ("logic", "tap"):
        raise ValueError(f"template kind {kind!r}")
    draw_wells(c, 0 if kind == "logic" else c.r.nm("tap_well_overhang"))
    draw_rails(c)
    if kind == "logic":
        draw_logic_implants(c)
        draw_body_ports(c)
    else:
        draw_tap_implants(c)
