"""Ring oscillator family."""
from __future__ import annotations

from dataclasses import dataclass

from .. import full_name
from ..draw.layout import CellLayout
from ..draw.mos import Row, draw_gates, draw_row, place_row, row_length
from ..draw.place import fit
from ..draw.route import Box, gate_contact, jumper, li_box, poly_contact, strap_column, widen
from ..draw.template import draw_template
from ..rules import Rules
from . import Circuit, Device

# One declaration of sizes, read by CIRCUIT and by draw(). W and L in um.
# The ring is an enable NAND2 and an even number of inverters, every device inv_1's. STAGES counts the NAND
# too, and 9 is the fewest whose frequency a toggle flip-flop of library devices follows at ss with a
# factor of 2 to spare (benches/ring_stages.py, doc/ring-pair.md).
STAGES = 9
RING_SIZES = {"wn": 0.75, "wp": 1.50, "l": 0.50}
# ro_ptat's level shifter. Each nfet is two fingers of the n-row's full height, 1.95 um in all, and each
# pfet of the cross-coupled pair is 0.42 um wide at the row's own L, so that the p-row keeps the n-row's
# column pitch. OUT switches at every process from LVPWR 1.35 V at -40 C and VPWR 3.6 V in
# benches/ring_lvpwr.py.
SHIFTER_SIZES = {"wn": 0.975, "wp": 0.42, "l": 0.50, "fingers": 2}
# OUT's buffer is an inv_1 on VPWR in both cells
BUFFER_SIZES = {"wn": 0.75, "wp": 1.50, "l": 0.50}
SIZES = {"ro_ctat": {"stages": STAGES, "ring_supply": "VPWR"},
         "ro_ptat": {"stages": STAGES, "ring_supply": "LVPWR"}}

# Rows of one island a stage pair, shared source in the middle: D1, g1, S, g2, D2
PAIR = "cgcgc"
# The NAND's n-row runs VGND, EN, the series node (no contact), the loop input, and the output. Its p-row
# runs output, EN, supply, loop input, output.
NAND_N = "cgugc"
NAND_P = "cgcgc"
INVERTER = "cgc"
# The shifter's n-row runs VGND, two fingers of the last node to SHIFTED_B, VGND, two fingers of the node
# before it to SHIFTED, VGND. Its p-row stands over the drains, SHIFTED_B, VPWR, SHIFTED.
SHIFTER_N = "cgcgcgcgc"
SHIFTER_P = "cgcgc"


def ring_nodes(stages: int) -> list[str]:
    return [f"ring{k}" for k in range(stages)]


def _circuit(cell: str) -> Circuit:
    s = SIZES[cell]
    stages, supply = s["stages"], s["ring_supply"]
    if stages < 3 or stages % 2 == 0:
        raise ValueError(f"{cell}: a ring of a NAND and an even number of inverters has an odd stage count")
    nodes = ring_nodes(stages)
    r, b = RING_SIZES, BUFFER_SIZES
    n = {"model": "nfet", "b": "VNB", "w_um": r["wn"], "l_um": r["l"]}
    p = {"model": "pfet", "b": "VPB", "w_um": r["wp"], "l_um": r["l"]}

    # the NAND, its loop input next to the output in the n-stack
    devices = [Device("MN0", d=nodes[0], g=nodes[-1], s="series", **n),
               Device("MN1", d="series", g="EN", s="VGND", **n),
               Device("MP0", d=nodes[0], g=nodes[-1], s=supply, **p),
               Device("MP1", d=nodes[0], g="EN", s=supply, **p)]
    for k in range(1, stages):
        devices += [Device(f"MN{k + 1}", d=nodes[k], g=nodes[k - 1], s="VGND", **n),
                    Device(f"MP{k + 1}", d=nodes[k], g=nodes[k - 1], s=supply, **p)]
    ports = ("EN", "VGND", "VNB", "VPB", "VPWR", "OUT")
    into_buffer = nodes[-1]
    if supply == "LVPWR":
        h = SHIFTER_SIZES
        sn = {"model": "nfet", "s": "VGND", "b": "VNB", "w_um": h["wn"], "l_um": h["l"], "m": h["fingers"]}
        sp = {"model": "pfet", "s": "VPWR", "b": "VPB", "w_um": h["wp"], "l_um": h["l"]}
        devices += [Device("MNS0", d="shifted_b", g=nodes[-1], **sn),
                    Device("MNS1", d="shifted", g=nodes[-2], **sn),
                    Device("MPS0", d="shifted_b", g="shifted", **sp),
                    Device("MPS1", d="shifted", g="shifted_b", **sp)]
        ports = ("EN", "LVPWR") + ports[1:]
        into_buffer = "shifted"
    devices += [Device("MNB", "nfet", d="OUT", g=into_buffer, s="VGND", b="VNB", w_um=b["wn"], l_um=b["l"]),
                Device("MPB", "pfet", d="OUT", g=into_buffer, s="VPWR", b="VPB", w_um=b["wp"], l_um=b["l"])]
    return Circuit(cell=cell, ports=ports, devices=tuple(devices), kind="ring", inputs=("EN",), outputs=("OUT",))


CIRCUITS = {name: _circuit(name) for name in SIZES}


@dataclass(frozen=True)
class Plan:
    """Where the islands of a ring cell start, x in nm from the left edge, and the pin spans."""
    nand: int
    pairs: tuple[int, ...]
    shifter: int | None
    buffer: int
    en: tuple[int, int]          # x span of EN's pad
    out: tuple[int, int]         # x span of OUT's strap


def _islands(r: Rules, cell: str, x0: int) -> tuple[int, tuple[int, ...], int | None, int, int]:
    """Left edges of the NAND, each pair, the shifter and the buffer from X0, and the right end."""
    l, space = round(RING_SIZES["l"] / r.dbu), r.nm("diff_space_mv")
    pair = row_length(r, PAIR, l)
    x = x0 + row_length(r, NAND_P, l) + space
    pairs = []
    for _ in range((SIZES[cell]["stages"] - 1) // 2):
        pairs.append(x)
        x += pair + space
    shifter = None
    if SIZES[cell]["ring_supply"] == "LVPWR":
        shifter = x
        x += row_length(r, SHIFTER_N, round(SHIFTER_SIZES["l"] / r.dbu)) + space
    buffer = x
    return x0, tuple(pairs), shifter, buffer, x + row_length(r, INVERTER, round(BUFFER_SIZES["l"] / r.dbu))


def _contact_span(r: Rules, gate: tuple[int, int]) -> tuple[int, int]:
    """The x span of a gate's contact, on the grid as gate_contact() draws it."""
    ct, grid = r.nm("licon_size"), round(r.grid / r.dbu)
    left = sum(gate) // 2 - ct // 2
    left -= left % grid
    return left, left + ct


def _plan(r: Rules, cell: str, width: int, x0: int) -> Plan | None:
    """The islands from X0 in a cell WIDTH nm wide with EN's pad and OUT's strap on vertical tracks, or None.

    EN's pad fills the NAND's first gap, li.3 clear of the VGND strap and the loop input's contact. OUT's
    strap keeps li.3 from the buffer's source strap and half of li.3 from the right edge. ro_ptat's LVPWR
    bar runs from the NAND's supply column to the last pair's and on to the strip's via, so the strip must
    stand left of the last pair's supply column and its via half of m1.2 clear of the left edge.
    """
    half, space, edge = r.nm("li_width") // 2, r.nm("li_space"), r.nm("li_space") // 2
    l = round(RING_SIZES["l"] / r.dbu)
    nand, pairs, shifter, buffer, end = _islands(r, cell, x0)
    if end > width - r.nm("diff_side_inset"):
        return None
    cols, gates, _ = place_row(r, NAND_P, nand, l)
    en_contact, loop_contact = _contact_span(r, gates[0]), _contact_span(r, gates[1])
    en = widen(r, *en_contact, (cols[0] + half + space, loop_contact[0] - space))
    out_cols, _, _ = place_row(r, INVERTER, buffer, round(BUFFER_SIZES["l"] / r.dbu))
    out = widen(r, out_cols[1] - half, out_cols[1] + half, (out_cols[0] + half + space, width - edge))
    if en is None or out is None:
        return None
    if SIZES[cell]["ring_supply"] == "LVPWR":
        x, via = r.nm("lvpwr_x"), r.nm("via_size") // 2 + r.nm("m1_enc_via_dir")
        last = place_row(r, PAIR, pairs[-1], l)[0][1]
        if x - via < r.nm("m1_space") // 2 or x > last:
            return None
    return Plan(nand, pairs, shifter, buffer, en, out)


def draw(r: Rules, cell: str) -> CellLayout:
    end = _islands(r, cell, 0)[-1]
    sites, _, plan = fit(r, cell, end, lambda w, x: _plan(r, cell, w, x))
    c = CellLayout(r, full_name(cell), sites)
    draw_template(c, "logic")
    low = SIZES[cell]["ring_supply"] == "LVPWR"
    w = lambda key, sizes=RING_SIZES: round(sizes[key] / r.dbu)  # noqa: E731
    tracks = _tracks(r)

    # draw the NAND, its VGND to the rail and its supply column to VPWR or to the LVPWR bar
    nrow = draw_row(c, "n", NAND_N, plan.nand, w("wn"), w("l"))
    prow = draw_row(c, "p", NAND_P, plan.nand, w("wp"), w("l"))
    en_gate, loop_gate = draw_gates(c, nrow, prow)
    strap_column(c, nrow, 0, 0, 0)
    supply = [_supply(c, prow, 1, low)]

    # join the NAND's output columns, the first p-drain on met1 over the supply column
    output = _drain(c, nrow, prow, 2)
    middle = (prow.y0 + prow.y1) // 2
    strap_column(c, prow, 0, middle, middle)
    jumper(c, tracks["nand"], [prow.contacts[0], prow.contacts[2]])
    en = gate_contact(c, sum(en_gate) // 2)
    _pad(c, en, tracks["landing"], (plan.en[0], plan.en[1]), "EN")
    loop = _pad(c, gate_contact(c, sum(loop_gate) // 2), tracks["loop"])

    # draw each pair, its first drain to its second gate on met1 and the node before into its first gate
    previous = output
    first_drains = []
    for x in plan.pairs:
        nrow = draw_row(c, "n", PAIR, x, w("wn"), w("l"))
        prow = draw_row(c, "p", PAIR, x, w("wp"), w("l"))
        g1, g2 = draw_gates(c, nrow, prow)
        strap_column(c, nrow, 1, 0, 0)
        supply.append(_supply(c, prow, 1, low))
        d1, d2 = _drain(c, nrow, prow, 0), _drain(c, nrow, prow, 2)
        _pad(c, gate_contact(c, sum(g1) // 2), tracks["into_pair"])
        second = _pad(c, gate_contact(c, sum(g2) // 2), tracks["within_pair"])
        jumper(c, tracks["into_pair"], [previous, sum(g1) // 2])
        first_drains.append((d1, sum(second[::2]) // 2))
        previous = d2
    last = previous

    # feed the last node back into the NAND on its own track
    jumper(c, tracks["loop"], [sum(loop[::2]) // 2, last])

    # join the pairs' first drains to their second gates, the last one on to the shifter
    into_shifter = None
    for k, (d1, g2) in enumerate(first_drains):
        xs = [d1, g2]
        if low and k == len(first_drains) - 1:
            into_shifter = xs
        else:
            jumper(c, tracks["within_pair"], xs)
    if low:
        into_buffer = _shifter(c, plan.shifter, last, into_shifter, tracks)
        _lvpwr(c, supply, tracks["lvpwr"])
    else:
        into_buffer = last
    _buffer(c, plan, into_buffer, low, tracks)
    return c


def _tracks(r: Rules) -> dict[str, int]:
    """The met1 track of each run, y in nm. The gate-contact row lies between the tracks at 1.665 and
    2.035 um, where each pad holds its mcon."""
    pitch, offset = r.nm("m1_pitch"), r.nm("m1_offset")
    at = lambda k: offset + k * pitch  # noqa: E731
    return {"loop": at(3), "within_pair": at(4), "landing": at(4), "into_pair": at(5), "nand": at(7),
            "shifter_a": at(7), "shifter_b": at(8), "lvpwr": at(9)}


def _supply(c: CellLayout, prow: Row, i: int, low: bool) -> int:
    """Strap p-row column I to the VPWR rail, or for LVPWR up to its bar; returns the column's x."""
    if low:
        middle = (prow.y0 + prow.y1) // 2
        strap_column(c, prow, i, middle, middle)
    else:
        strap_column(c, prow, i, c.height, c.height)
    return prow.contacts[i]


def _drain(c: CellLayout, nrow: Row, prow: Row, i: int, top: int | None = None) -> int:
    """One li1 strap over column I of both rows, up to TOP where given; returns the column's x."""
    r = c.r
    e, half = r.nm("li_enc_licon_dir"), r.nm("li_width") // 2
    x = nrow.contacts[i]
    y1 = max(prow.contact_ys[-1][1] + e, top or 0)
    li_box(c, (x - half, nrow.contact_ys[0][0] - e, x + half, y1))
    return x


def _pad(c: CellLayout, contact: Box, track: int, span: tuple[int, int] | None = None,
         net: str | None = None) -> Box:
    """An li1 pad over a gate contact that holds an mcon on the met1 TRACK, as wide as the contact or SPAN.

    The pad reaches li.5 past the contact along y, so that it may stay as wide as the contact between
    two column straps.
    """
    r = c.r
    e, m = r.nm("li_enc_licon_dir"), r.nm("mcon_size") // 2
    x0, x1 = span or (contact[0], contact[2])
    box = (x0, min(contact[1] - e, track - m), x1, max(contact[3] + e, track + m))
    return li_box(c, box, net)


def _shifter(c: CellLayout, x: int, last: int, into: list[int], tracks: dict[str, int]) -> int:
    """ro_ptat's level shifter from X, the last node LAST into its left fingers on li1 and the node before
    into its right fingers on met1 from the pair's jumper INTO. Returns SHIFTED's column x."""
    r = c.r
    h = SHIFTER_SIZES
    wn, wp, l = (round(h[k] / r.dbu) for k in ("wn", "wp", "l"))
    nrow = draw_row(c, "n", SHIFTER_N, x, wn, l)
    cols = nrow.contacts
    prow = draw_row(c, "p", SHIFTER_P, cols[1] - r.nm("licon_diff_enc_dir") - r.nm("licon_size") // 2, wp, l)
    if prow.contacts != cols[1:4]:
        raise ValueError(f"{c.name}: the shifter's p-row does not stand over its drains")
    for i in (0, 2, 4):
        strap_column(c, nrow, i, 0, 0)
    strap_column(c, prow, 1, c.height, c.height)

    # join each drain through both rows, up to the met1 run of the pfet gate it feeds
    m = r.nm("mcon_size") // 2
    shifted_b = _drain(c, nrow, prow, 1, tracks["shifter_b"] + m)
    shifted = _drain(c, nrow, prow, 3, tracks["shifter_a"] + m)

    # gate each pair of fingers together, contacted at its outer finger
    _finger_pair(c, nrow, prow, 0, 1)
    _finger_pair(c, nrow, prow, 3, 2)
    left = _pad(c, gate_contact(c, sum(nrow.gates[0]) // 2), tracks["within_pair"])
    right = _pad(c, gate_contact(c, sum(nrow.gates[3]) // 2), tracks["within_pair"])

    # carry the last node on li1 along the gate-contact row, over the shifter's first VGND column
    top, bottom = r.nm("gate_contact_top"), r.nm("gate_contact_bottom")
    li_box(c, (last - r.nm("li_width") // 2, bottom, left[2], top))
    jumper(c, tracks["within_pair"], into + [sum(right[::2]) // 2])

    # cross the pfet gates over their drains, each contacted above the p-row
    a, b = _pfet_gate(c, prow, 0), _pfet_gate(c, prow, 1)
    _pad(c, a, tracks["shifter_a"])
    _pad(c, b, tracks["shifter_b"])
    jumper(c, tracks["shifter_a"], [(a[0] + a[2]) // 2, shifted])
    jumper(c, tracks["shifter_b"], [(b[0] + b[2]) // 2, shifted_b])
    return shifted


def _finger_pair(c: CellLayout, nrow: Row, prow: Row, outer: int, inner: int) -> None:
    """Two n-gates joined by thin poly below the gate-contact row, the outer one up to its contact. The
    inner one stops short of the p-row's gate above it by poly.2."""
    r = c.r
    ext = r.nm("poly_ext_gate")
    bottom = nrow.y1 + r.nm("poly_to_diff")
    top = bottom + r.nm("poly_width")
    if prow.y0 - ext - top < r.nm("poly_space"):
        raise ValueError(f"{c.name}: the shifter's finger strap comes within poly.2 of the p-row's gates")
    (o0, o1), (i0, i1) = nrow.gates[outer], nrow.gates[inner]
    c.box("poly", o0, nrow.y0 - ext, o1, r.nm("gate_contact_top") + r.nm("licon_poly_enc"))
    c.box("poly", i0, nrow.y0 - ext, i1, top)
    c.box("poly", min(o0, i0), bottom, max(o1, i1), top)


def _pfet_gate(c: CellLayout, prow: Row, k: int) -> Box:
    """The shifter's pfet gate K from poly.8 under the p-row up to a contact licon.9 above it; returns the
    contact's licon box."""
    r = c.r
    g0, g1 = prow.gates[k]
    bottom = prow.y1 + r.nm("pc_to_pdiff")
    contact = poly_contact(c, (g0 + g1) // 2, bottom)
    c.box("poly", g0, prow.y0 - r.nm("poly_ext_gate"), g1, contact[3] + r.nm("licon_poly_enc"))
    return contact


def _lvpwr(c: CellLayout, columns: list[int], y: int) -> None:
    """The ring's supply columns on a met1 bar, and the bar up through a via to the full-height LVPWR strip
    at lvpwr_x."""
    r = c.r
    m, via = r.nm("mcon_size") // 2, r.nm("via_size") // 2
    x = r.nm("lvpwr_x")
    height = max(m + r.nm("m1_enc_mcon"), via + r.nm("m1_enc_via"))
    along_mcon, along_via = m + r.nm("m1_enc_mcon_dir"), via + r.nm("m1_enc_via_dir")
    bar = (min(min(columns) - along_mcon, x - along_via), y - height,
           max(max(columns) + along_mcon, x + along_via), y + height)
    rail, space = r.nm("rail_width") // 2, r.nm("m1_space")
    if c.height - rail - bar[3] < space:
        raise ValueError(f"{c.name}: the LVPWR met1 bar comes within m1.2 of the VPWR rail")
    for column in columns:
        c.box("mcon", column - m, y - m, column + m, y + m)
    c.box("met1", *bar)

    # drop the via on the bar and cover it with the strip
    half = via + r.nm("m2_enc_via")
    if 2 * half < r.nm("m2_width"):
        raise ValueError(f"{c.name}: the LVPWR strip breaks m2.1")
    strip = r.choice("lvpwr_layer")
    if strip != "met2":
        raise ValueError(f"{c.name}: the LVPWR via joins met1 to met2, so lvpwr_layer must be met2")
    c.box("via", x - via, y - via, x + via, y + via)
    c.box(strip, x - half, 0, x + half, c.height)
    c.pin(strip, "LVPWR", x - half, 0, x + half, c.height)


def _buffer(c: CellLayout, plan: Plan, into: int, low: bool, tracks: dict[str, int]) -> None:
    """OUT's inverter on VPWR, its source to the rails and its drain widened to a vertical track as OUT. The
    ring's last node reaches its gate on li1 along the gate-contact row, and ro_ptat's SHIFTED on met1."""
    r = c.r
    w = lambda key: round(BUFFER_SIZES[key] / r.dbu)  # noqa: E731
    nrow = draw_row(c, "n", INVERTER, plan.buffer, w("wn"), w("l"))
    prow = draw_row(c, "p", INVERTER, plan.buffer, w("wp"), w("l"))
    (gate,) = draw_gates(c, nrow, prow)
    strap_column(c, nrow, 0, 0, 0)
    strap_column(c, prow, 0, c.height, c.height)
    e = r.nm("li_enc_licon_dir")
    li_box(c, (plan.out[0], nrow.contact_ys[0][0] - e, plan.out[1], prow.contact_ys[-1][1] + e), "OUT")
    contact = gate_contact(c, sum(gate) // 2)
    if low:
        pad = _pad(c, contact, tracks["loop"])
        jumper(c, tracks["loop"], [into, sum(pad[::2]) // 2])
    else:
        pad = _pad(c, contact, tracks["within_pair"])
        li_box(c, (into - r.nm("li_width") // 2, r.nm("gate_contact_bottom"), pad[2], r.nm("gate_contact_top")))
