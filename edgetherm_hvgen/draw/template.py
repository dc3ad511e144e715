"""Row template drawing."""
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


# x span of a frontend's n-well island, nm, or None for a cell without one
Island = tuple[int, int] | None


def island_box(c: CellLayout, island: tuple[int, int]) -> tuple[int, int, int, int]:
    """The island below the n-well band: its x span, from island_bottom up to nwell_bottom."""
    return island[0], c.r.nm("island_bottom"), island[1], c.r.nm("nwell_bottom")


def draw_wells(c: CellLayout, island: Island = None) -> None:
    """Outline, n-well, hvi and the drawn MV N+ tip-implant band.

    A frontend's ISLAND hangs from the n-well band over P1, and the tip-implant band leaves its x span.
    """
    r = c.r
    W = c.width
    side = r.nm("well_side_overhang")
    c.box("prboundary", 0, 0, W, c.height)
    c.box("nwell", -side, r.nm("nwell_bottom"), W + side, r.nm("nwell_top"))
    c.box("hvi", -side, r.nm("hvi_bottom"), W + side, r.nm("hvi_top"))
    bottom, top = r.nm("hvntm_bottom"), r.nm("hvntm_top")
    if island is None:
        c.box("hvntm", 0, bottom, W, top)
        return
    c.box("nwell", *island_box(c, island))
    for x0, x1 in ((0, island[0]), (island[1], W)):
        if x1 > x0:
            c.box("hvntm", x0, bottom, x1, top)


def draw_implants(c: CellLayout, edge_overhang: int, island: Island = None) -> None:
    """Edge bands on the rail lines and body bands between them, full width.

    EDGE_OVERHANG widens the two edge bands past both side edges; the tap cell uses it so that its tap
    strips stay enclosed at a row end. Over a frontend's ISLAND the body implant is psdm.
    """
    r = c.r
    W, e = c.width, edge_overhang
    split = r.nm("implant_split")
    c.box("psdm", -e, r.nm("edge_psdm_bottom"), W + e, r.nm("edge_psdm_top"))
    c.box("psdm", 0, split, W, r.nm("edge_nsdm_bottom"))
    c.box("nsdm", -e, r.nm("edge_nsdm_bottom"), W + e, r.nm("edge_nsdm_top"))
    if island is None:
        c.box("nsdm", 0, r.nm("edge_psdm_top"), W, split)
        return

    # cut the island out of the body nsdm
    x0, bottom, x1, _ = island_box(c, island)
    c.box("psdm", x0, bottom, x1, split)
    c.box("nsdm", 0, r.nm("edge_psdm_top"), W, bottom)
    for left, right in ((0, x0), (x1, W)):
        if right > left:
            c.box("nsdm", left, bottom, right, split)


def draw_body_ports(c: CellLayout) -> None:
    """VPB on the n-well and VNB on the substrate, as port labels of a logic cell."""
    r = c.r
    W = c.width
    nb = r.nm("nwell_bottom")
    c.box("nwell_pin", 0, nb, W, c.height)
    c.text("nwell_pin", "VPB", W // 2, (nb + c.height) // 2)
    c.text("nwell_label", "VPB", W // 2, (nb + c.height) // 2)
    c.box("pwell_pin", 0, 0, W, nb)
    c.text("pwell_pin", "VNB", W // 2, nb // 2)
    c.text("pwell_label", "VNB", W // 2, nb // 2)


def draw_tap_strips(c: CellLayout) -> None:
    """The p-tap and n-tap strips on the rail lines, x 0 to W, each with a licon under every rail mcon."""
    r = c.r
    ct = r.nm("licon_size")
    first = r.nm("vtrack_offset") - ct // 2
    if first < r.nm("licon_tap_enc_dir"):
        raise ValueError(f"{c.name}: the tap strip does not enclose its first licon by licon.7")
    xs = range(first, c.width - ct - r.nm("licon_tap_enc_dir") + 1, r.nm("rail_mcon_pitch"))
    for bottom, top in ((r.nm("ptap_bottom"), r.nm("ptap_top")), (r.nm("ntap_bottom"), r.nm("ntap_top"))):
        if top - bottom < ct:
            raise ValueError(f"{c.name}: a tap strip {top - bottom} nm tall cannot hold a licon")
        c.box("tap", 0, bottom, c.width, top)
        y = (bottom + top) // 2 - ct // 2
        for x in xs:
            c.box("licon1", x, y, x + ct, y + ct)


def draw_template(c: CellLayout, kind: str, island: Island = None) -> None:
    """Wells, rails and implants of a logic, fill, tap or frontend cell.

    Tap and frontend cells draw their own tap strips, which end at the side edges, so their edge bands
    reach past both side edges. Logic and fill cells have no taps and carry the VPB and VNB ports. A
    frontend passes the x span of its n-well ISLAND.
    """
    if kind not in ("logic", "fill", "tap", "frontend"):
        raise ValueError(f"template kind {kind!r}")
    if island is not None and kind != "frontend":
        raise ValueError(f"a {kind} cell has no n-well island")
    tapless = kind in ("logic", "fill")
    draw_wells(c, island)
    draw_rails(c)
    draw_implants(c, 0 if tapless else c.r.nm("tap_implant_overhang"), island)
    if tapless:
        draw_body_ports(c)
    else:
        draw_tap_strips(c)
