"""Thermal-sensor frontend family."""
from __future__ import annotations

from .. import full_name
from ..draw.layout import CellLayout
from ..draw.mos import Row, draw_gates, draw_row, place_row, row_length
from ..draw.place import fit
from ..draw.route import gate_contact, gate_pad, li_box, poly_strap, strap_column, track_gap
from ..draw.template import draw_template
from ..rules import Rules
from . import Circuit, Device

# One declaration of sizes, read by CIRCUIT and by draw(). W and L in um.
# P1 is 16 unit fingers of W 0.84 um at L 0.5 um, the MV minimum. That size gave -2.071 mV/C at tt and R2
# 0.999993 at t_sample 10 us in doc/studies/second-review-probe.md. The local inverter keeps inv_1's sizes.
SIZES = {"frontend_ss16": {"fingers": 16, "w_sensor": 0.84, "wn": 0.75, "wp": 1.50, "l": 0.50}}

# P1's columns alternate V_SENSOR and VGND from V_SENSOR at both ends. The inverter's G drain column faces P1.
INVERTER = "cgc"


def sensor_sequence(fingers: int) -> str:
    return "c" + "gc" * fingers


def _circuit(cell: str) -> Circuit:
    s = SIZES[cell]
    return Circuit(
        cell=cell,
        ports=("SEL", "VGND", "VPWR", "V_SENSOR"),
        devices=(
            Device("MP1", "pfet", d="VGND", g="G", s="V_SENSOR", b="VPWR", w_um=s["w_sensor"], l_um=s["l"],
                   m=s["fingers"]),
            Device("MN0", "nfet", d="G", g="SEL", s="VGND", b="VGND", w_um=s["wn"], l_um=s["l"]),
            Device("MP0", "pfet", d="G", g="SEL", s="VPWR", b="VPWR", w_um=s["wp"], l_um=s["l"]),
        ),
        kind="frontend",
        inputs=("SEL",),
        analog=("V_SENSOR",),
    )


CIRCUITS = {name: _circuit(name) for name in SIZES}


def _plan(r: Rules, width: int, x0: int, seq: str, l: int):
    """The inverter's diffusion left edge and SEL's pad span with P1's diffusion left edge at X0, or None.

    SEL's pad fills the gap between the G strap and the inverter's source strap. The source strap keeps
    half of li.3 from the right edge, and the V_SENSOR via must lie on P1's met1 bar.
    """
    half, edge = r.nm("li_width") // 2, r.nm("li_space") // 2
    cols, _, end = place_row(r, seq, x0, l)
    inverter = end + r.nm("diff_space_mv")
    (g, source), _, _ = place_row(r, INVERTER, inverter, l)
    if source + half > width - edge:
        return None
    if _bar(r, cols)[0] < r.nm("m1_space") // 2:
        return None
    span = track_gap(r, g + half, source - half)
    return None if span is None else (inverter, span)


def _bar(r: Rules, cols: list[int]) -> tuple[int, int]:
    """The x span of the V_SENSOR met1 bar over P1's columns and the via at v_sensor_x."""
    edge = r.nm("mcon_size") // 2 + r.nm("m1_enc_mcon_dir")
    via = r.nm("via_size") // 2 + r.nm("m1_enc_via_dir")
    x = r.nm("v_sensor_x")
    return min(cols[0] - edge, x - via), max(cols[-1] + edge, x + via)


def draw(r: Rules, cell: str) -> CellLayout:
    s = SIZES[cell]
    wsense, wn, wp, l = (round(s[k] / r.dbu) for k in ("w_sensor", "wn", "wp", "l"))
    seq = sensor_sequence(s["fingers"])
    length = row_length(r, seq, l) + r.nm("diff_space_mv") + row_length(r, INVERTER, l)
    sites, x0, (inverter, sel_span) = fit(r, cell, length, lambda w, x: _plan(r, w, x, seq, l))
    c = CellLayout(r, full_name(cell), sites)
    draw_template(c, "frontend")

    # draw P1 in the p-row and the inverter beside it
    sensor = draw_row(c, "p", seq, x0, wsense, l)
    nrow = draw_row(c, "n", INVERTER, inverter, wn, l)
    prow = draw_row(c, "p", INVERTER, inverter, wp, l)
    (sel,) = draw_gates(c, nrow, prow)

    # strap the inverter's sources to the rails
    strap_column(c, nrow, 1, 0, 0)
    strap_column(c, prow, 1, c.height, c.height)

    # join P1's gates along the gate-contact row to one poly contact in the gap before the inverter
    e = r.nm("li_enc_licon_dir")
    y0 = r.nm("gate_contact_bottom") - r.nm("licon_poly_enc")
    for gx0, gx1 in sensor.gates:
        c.box("poly", gx0, y0, gx1, sensor.y1 + r.nm("poly_ext_gate"))
    contact = gate_contact(c, (sensor.x1 + inverter) // 2)
    poly_strap(c, sensor.gates[0][0], contact[2] + r.nm("licon_poly_enc_dir"), nrow, prow)

    # join the inverter's drains and wire them to the poly contact as G
    half = r.nm("li_width") // 2
    g = nrow.contacts[0]
    li_box(c, (g - half, nrow.contact_ys[0][0] - e, g + half, prow.contact_ys[-1][1] + e))
    li_box(c, (contact[0] - e, contact[1], g, contact[3]))

    # contact SEL's gate under its pad on a met1 track
    gate_pad(c, sum(sel) // 2, sel_span, sel, "SEL")

    # strap P1's VGND columns to the rail, and join its V_SENSOR columns on met1
    vgnd = range(1, len(sensor.contacts), 2)
    v_sensor = range(0, len(sensor.contacts), 2)
    for i in vgnd:
        strap_column(c, sensor, i, 0, 0)
    for i in v_sensor:
        strap_column(c, sensor, i, sensor.contact_ys[0][0], sensor.contact_ys[0][0])
    _v_sensor(c, sensor, [sensor.contacts[i] for i in v_sensor])
    return c


def _v_sensor(c: CellLayout, sensor: Row, xs: list[int]) -> None:
    """P1's V_SENSOR columns on a met1 bar, and the bar up through a via to the full-height met2 strip.

    The bar runs on the highest met1 track over P1's contacts. It keeps m1.2 from the rails, and the via and
    the strip sit at v_sensor_x.
    """
    r = c.r
    m, via, e = r.nm("mcon_size") // 2, r.nm("via_size") // 2, r.nm("li_enc_licon_dir")
    pitch, offset = r.nm("m1_pitch"), r.nm("m1_offset")
    top = sensor.contact_ys[-1][1] + e - m
    y = offset + (top - offset) // pitch * pitch
    if y - m < sensor.contact_ys[0][0] - e:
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
