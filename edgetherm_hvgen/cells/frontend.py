"""Thermal-sensor frontend family."""
from __future__ import annotations

from dataclasses import dataclass

from .. import full_name
from ..draw.layout import CellLayout
from ..draw.mos import Row, draw_gates, draw_row, licon_ys, place_row, row_length
from ..draw.place import EXTRA_SITES
from ..draw.route import gate_pad, li_box, poly_contact, strap_column, track_gap
from ..draw.template import draw_template
from ..rules import Rules
from . import Circuit, Device

# One declaration of sizes, read by CIRCUIT and by draw(). W and L in um.
# P1's unit finger is W 0.84 um by L 0.78 um, chosen by the unit finger study (doc/studies/frontend-unit.md,
# benches/frontend_unit.py): of the units whose folded frontend_ss16 fits 50 um2, it has the least worst
# residual over tt, ss and ff after the 27 C trim, inside one model bin and with good neighbours. The local
# inverter keeps inv_1's sizes.
INVERTER_SIZES = {"wn": 0.75, "wp": 1.50, "l": 0.50}
# frontend_ss4 draws a quarter of frontend_ss16's fingers of the same unit, 2 gates across both stripes.
SIZES = {"frontend_ss16": {"fingers": 16, "w_sensor": 0.84, "l_sensor": 0.78, **INVERTER_SIZES},
         "frontend_ss4": {"fingers": 4, "w_sensor": 0.84, "l_sensor": 0.78, **INVERTER_SIZES}}

# The inverter's G drain column faces P1, and its source column lies at the right edge.
INVERTER = "cgc"


def sensor_sequence(gates: int) -> str:
    """One stripe of P1, its columns alternating V_SENSOR and VGND from V_SENSOR at the left."""
    return "c" + "gc" * gates


def _circuit(cell: str) -> Circuit:
    s = SIZES[cell]
    return Circuit(
        cell=cell,
        ports=("SEL", "VGND", "VPWR", "V_SENSOR"),
        devices=(
            Device("MP1", "pfet", d="VGND", g="G", s="V_SENSOR", b="VPWR", w_um=s["w_sensor"], l_um=s["l_sensor"],
                   m=s["fingers"]),
            Device("MN0", "nfet", d="G", g="SEL", s="VGND", b="VGND", w_um=s["wn"], l_um=s["l"]),
            Device("MP0", "pfet", d="G", g="SEL", s="VPWR", b="VPWR", w_um=s["wp"], l_um=s["l"]),
        ),
        kind="frontend",
        inputs=("SEL",),
        analog=("V_SENSOR",),
    )


CIRCUITS = {name: _circuit(name) for name in SIZES}


@dataclass(frozen=True)
class Fold:
    """Where a folded frontend's parts lie, x in nm from the left edge and y in nm from the VGND edge."""
    sites: int
    island: tuple[int, int]                      # x span of the n-well island
    sensor: int                                  # left edge of P1's stripes
    stripes: tuple[tuple[int, int], ...]         # y span of each stripe, lower first
    inverter: int                                # left edge of the inverter's diffusions
    sel: tuple[int, int]                         # x span of SEL's pad


def stripes(r: Rules, w: int) -> tuple[tuple[int, int], tuple[int, int]]:
    """The y spans of P1's lower and upper stripe for a unit finger W nm wide.

    The lower stripe stands difftap.17 above the island's bottom and the upper one difftap.15a above it. The
    upper stripe ends at pdiff_ceiling or lower, and its column straps keep li.3 from the VPWR rail.
    """
    if w < r.nm("diff_width_mv"):
        raise ValueError(f"W {w} nm is under difftap.14")
    lower = r.nm("island_bottom") + r.nm("nwell_enc_pdiff_mv")
    upper = lower + w + r.nm("diff_space_mv")
    if upper + w > r.nm("pdiff_ceiling"):
        raise ValueError(f"two stripes of W {w} nm end at y {upper + w} nm, over pdiff_ceiling "
                         f"{r.nm('pdiff_ceiling')} nm")

    # keep the column straps li.3 from the VPWR rail's li1
    strap = licon_ys(r, upper, upper + w)[-1][1] + r.nm("li_enc_licon_dir")
    rail = r.nm("row_height") - r.nm("rail_li1_width") // 2
    if rail - strap < r.nm("li_space"):
        raise ValueError(f"the column straps of two stripes of W {w} nm end at y {strap} nm, within li.3 of "
                         f"the VPWR rail's li1 at {rail} nm")
    return (lower, lower + w), (upper, upper + w)


def side_inset(r: Rules) -> int:
    """The least distance from each side edge to the island, in nm.

    difftap.9 to a neighbour's n-diffusion asks for island_side_inset. A frontend flipped beside another may
    turn either side to the other's same side, and their notch then holds nwell.8 only if each side keeps
    half of island_space.
    """
    return max(r.nm("island_side_inset"), -(-r.nm("island_space") // 2))


def _plan(r: Rules, width: int, sensor: int, inverter: int, seq: str, l_sensor: int,
          l: int) -> tuple[int, int] | None:
    """SEL's pad span with P1's stripes from SENSOR and the inverter from INVERTER, or None.

    SEL's pad fills the gap between the G strap and the inverter's source strap. The inverter keeps
    diff_side_inset and its source strap half of li.3 from the right edge, and the V_SENSOR via must lie on
    P1's met1 bar.
    """
    half, edge = r.nm("li_width") // 2, r.nm("li_space") // 2
    cols, _, _ = place_row(r, seq, sensor, l_sensor)
    (g, source), _, end = place_row(r, INVERTER, inverter, l)
    if end > width - r.nm("diff_side_inset") or source + half > width - edge:
        return None
    if _bar(r, cols)[0] < r.nm("m1_space") // 2:
        return None
    return track_gap(r, g + half, source - half)


def fold(r: Rules, fingers: int, w: int, l_sensor: int, l: int) -> Fold:
    """The narrowest folded frontend of FINGERS unit fingers W by L_SENSOR nm, with an inverter of gate
    length L, or ValueError.

    Of the island positions that fit, the one whose nearer side edge lies farthest wins, so that a
    flipped neighbour's notch is widest, and the leftmost of equals.
    """
    if fingers < 2 or fingers % 2:
        raise ValueError(f"{fingers} fingers do not fill two stripes")
    if min(l_sensor, l) < r.nm("gate_length_min"):
        raise ValueError(f"L {min(l_sensor, l)} nm is under poly.13")
    spans = stripes(r, w)
    seq = sensor_sequence(fingers // 2)
    enc, gap = r.nm("nwell_enc_pdiff_mv"), r.nm("ndiff_to_nwell_mv")
    island = row_length(r, seq, l_sensor) + 2 * enc
    side, site, grid = side_inset(r), r.nm("site_width"), round(r.grid / r.dbu)

    # start at the least width the rules allow
    need = max(side + island + gap + row_length(r, INVERTER, l) + r.nm("diff_side_inset"),
               island + r.nm("island_space"))
    narrowest = -(-need // site)
    for sites in range(narrowest, narrowest + EXTRA_SITES + 1):
        width = sites * site
        best = None
        for left in range(side, width - island - side + 1, grid):
            right = left + island
            sel = _plan(r, width, left + enc, right + gap, seq, l_sensor, l)
            score = min(left, width - right)
            if sel is not None and (best is None or score > best[0]):
                best = (score, Fold(sites, (left, right), left + enc, spans, right + gap, sel))
        if best:
            return best[1]
    raise ValueError(f"no folded frontend of {fingers} fingers of W {w} nm and L {l_sensor} nm up to "
                     f"{narrowest + EXTRA_SITES} sites")


def folded_sites(r: Rules, fingers: int, w_um: float, l_um: float) -> int:
    """The narrowest width in sites that draw() gives P1 of FINGERS unit fingers W_UM by L_UM beside the
    inverter of INVERTER_SIZES, or ValueError for a unit that does not fit."""
    return fold(r, fingers, round(w_um / r.dbu), round(l_um / r.dbu), round(INVERTER_SIZES["l"] / r.dbu)).sites


def _bar(r: Rules, cols: list[int]) -> tuple[int, int]:
    """The x span of the V_SENSOR met1 bar over P1's columns and the via at v_sensor_x."""
    edge = r.nm("mcon_size") // 2 + r.nm("m1_enc_mcon_dir")
    via = r.nm("via_size") // 2 + r.nm("m1_enc_via_dir")
    x = r.nm("v_sensor_x")
    return min(cols[0] - edge, x - via), max(cols[-1] + edge, x + via)


def draw(r: Rules, cell: str) -> CellLayout:
    s = SIZES[cell]
    wsense, lsense, wn, wp, l = (round(s[k] / r.dbu) for k in ("w_sensor", "l_sensor", "wn", "wp", "l"))
    f = fold(r, s["fingers"], wsense, lsense, l)
    seq = sensor_sequence(s["fingers"] // 2)
    c = CellLayout(r, full_name(cell), f.sites)
    draw_template(c, "frontend", f.island)

    # draw P1's two stripes in the island and the inverter beside it
    lower, upper = (draw_row(c, "p", seq, f.sensor, wsense, lsense, bottom) for bottom, _ in f.stripes)
    nrow = draw_row(c, "n", INVERTER, f.inverter, wn, l)
    prow = draw_row(c, "p", INVERTER, f.inverter, wp, l)
    (sel,) = draw_gates(c, nrow, prow)

    # strap the inverter's sources to the rails
    strap_column(c, nrow, 1, 0, 0)
    strap_column(c, prow, 1, c.height, c.height)

    # strap P1's VGND columns to the rail through both stripes
    e, half = r.nm("li_enc_licon_dir"), r.nm("li_width") // 2
    vgnd = range(1, len(lower.contacts), 2)
    v_sensor = range(0, len(lower.contacts), 2)
    for i in vgnd:
        strap_column(c, upper, i, 0, 0)

    # join each V_SENSOR column of the two stripes
    straps = (lower.contact_ys[0][0] - e, upper.contact_ys[-1][1] + e)
    for i in v_sensor:
        strap_column(c, upper, i, straps[0], straps[0])
    _v_sensor(c, straps, [lower.contacts[i] for i in v_sensor])

    # join the inverter's drains as G
    g = nrow.contacts[0]
    li_box(c, (g - half, nrow.contact_ys[0][0] - e, g + half, prow.contact_ys[-1][1] + e))

    # join P1's gates below the island and contact them right of the last VGND strap
    contact = _gate_contact(c, lower, upper, lower.contacts[vgnd[-1]], nrow)
    li_box(c, (contact[0] - e, contact[1], g + half, contact[3]))

    # contact SEL's gate under its pad on a met1 track
    gate_pad(c, sum(sel) // 2, f.sel, sel, "SEL")
    return c


def _gate_contact(c: CellLayout, lower: Row, upper: Row, vgnd: int, nrow: Row) -> tuple[int, int, int, int]:
    """P1's gates, each across both stripes, on one poly strap below the island, with one contact on the
    strap right of the last VGND strap at x VGND. Returns the contact's licon box.

    No gate contact fits above the upper stripe, where its li1 would come within li.3 of the VPWR rail's.
    The contact keeps licon.9 below the island, whose psdm reaches the island's bottom.
    """
    r = c.r
    ct, enc = r.nm("licon_size"), r.nm("licon_poly_enc")
    top = r.nm("island_bottom") - r.nm("pc_to_psdm")
    left = vgnd + r.nm("li_width") // 2 + r.nm("li_space") + r.nm("li_enc_licon_dir")
    contact = poly_contact(c, left + ct // 2, top - ct)
    if contact[1] - r.nm("rail_li1_width") // 2 < r.nm("li_space"):
        raise ValueError(f"{c.name}: P1's gate contact comes within li.3 of the VGND rail")
    if nrow.x0 - contact[2] < r.nm("pc_to_diff"):
        raise ValueError(f"{c.name}: P1's gate contact comes within licon.14 of the inverter's nfet")

    # run the strap under every gate and past the contact by licon.8a
    y0, y1 = contact[1] - enc, contact[3] + enc
    x1 = contact[2] + r.nm("licon_poly_enc_dir")
    if nrow.x0 - x1 < r.nm("poly_to_diff"):
        raise ValueError(f"{c.name}: P1's poly strap comes within poly.4 of the inverter's nfet")
    c.box("poly", lower.gates[0][0], y0, x1, y1)
    for gx0, gx1 in lower.gates:
        c.box("poly", gx0, y0, gx1, upper.y1 + r.nm("poly_ext_gate"))
    return contact


def _v_sensor(c: CellLayout, straps: tuple[int, int], xs: list[int]) -> None:
    """P1's V_SENSOR columns on a met1 bar, and the bar up through a via to the full-height met2 strip.

    The bar runs on the highest met1 track that crosses the column straps from STRAPS[0] to STRAPS[1]. It
    keeps m1.2 from the rails, and the via and the strip sit at v_sensor_x.
    """
    r = c.r
    m, via = r.nm("mcon_size") // 2, r.nm("via_size") // 2
    pitch, offset = r.nm("m1_pitch"), r.nm("m1_offset")
    y = offset + (straps[1] - m - offset) // pitch * pitch
    if y - m < straps[0]:
        raise ValueError(f"{c.name}: no met1 track crosses P1's column straps")
    height = max(m + r.nm("m1_enc_mcon"), via + r.nm("m1_enc_via"))
    x0, x1 = _bar(r, [xs[0], xs[-1]])
    bar = (x0, y - height, x1, y + height)
    rail, space = r.nm("rail_width") // 2, r.nm("m1_space")
    if bar[1] - rail < space or c.height - rail - bar[3] < space:
        raise ValueError(f"{c.name}: the V_SENSOR met1 bar comes within m1.2 of a rail")
    for x in xs:
        c.box("mcon", x - m, y - m, x + m, y + m)
    c.box("met1", *bar)

    # drop the via on the bar and cover it with the strip
    x = r.nm("v_sensor_x")
    half = via + r.nm("m2_enc_via")
    if 2 * half < r.nm("m2_width") or x - half < r.nm("m2_space") // 2:
        raise ValueError(f"{c.name}: the V_SENSOR strip breaks m2.1, or m2.2 to a mirrored neighbour")
    strip = r.choice("v_sensor_layer")
    if strip != "met2":
        raise ValueError(f"{c.name}: the V_SENSOR via joins met1 to met2, so v_sensor_layer must be met2")
    c.box("via", x - via, y - via, x + via, y + via)
    c.box(strip, x - half, 0, x + half, c.height)
    c.pin(strip, "V_SENSOR", x - half, 0, x + half, c.height)
