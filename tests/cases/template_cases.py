"""Template check cases."""
from __future__ import annotations

import copy
import random
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import klayout.db as kdb

from edgetherm_hvgen.cells import registry
from edgetherm_hvgen.draw.layout import CellLayout
from edgetherm_hvgen.rules import Rules


@dataclass(frozen=True)
class Case:
    name: str
    make: Callable[[Rules, Path], Path]   # writes the input into a folder, returns the GDS path
    fails: str | None                     # the failing item ("nwell", "pin", ...), None when it passes


# ---------------------------------------------------------------------------------------------- drawing
def draw(r: Rules, cell: str) -> CellLayout:
    return registry()[cell][1](r, cell)


def write(c: CellLayout, folder: Path) -> Path:
    p = folder / f"{c.name}.gds"
    c.write(str(p))
    return p


def edited(cell: str, edit: Callable[[CellLayout], None] | None) -> Callable[[Rules, Path], Path]:
    def make(r: Rules, folder: Path) -> Path:
        c = draw(r, cell)
        if edit:
            edit(c)
        return write(c, folder)
    return make


def nm(c: CellLayout, key: str) -> int:
    """A [template] or [kit] length of the rule table, in nm."""
    return c.r.nm(key)


def any_box(c: CellLayout, b: kdb.Box) -> bool:
    return True


def boxes(c: CellLayout, layer: str, pick=any_box) -> list[kdb.Shape]:
    out = [s for s in c.top.shapes(c.li(layer)).each() if s.is_box() and pick(c, s.box)]
    if not out:
        raise LookupError(f"{c.name}: no {layer} box to edit")
    return out


def set_edge(c: CellLayout, layer: str, side: str, value, pick=any_box) -> None:
    """Put one edge (left, right, bottom, top) of the picked boxes at VALUE(box) nm."""
    for s in boxes(c, layer, pick):
        b = s.box
        e = {"left": b.left, "bottom": b.bottom, "right": b.right, "top": b.top}
        e[side] = value(b)
        s.box = kdb.Box(e["left"], e["bottom"], e["right"], e["top"])


def move_edge(c: CellLayout, layer: str, side: str, d: int, pick=any_box) -> None:
    set_edge(c, layer, side, lambda b: getattr(b, side) + d, pick)


def edge(layer: str, side: str, steps: int, pick=any_box):
    """An edit that moves one edge of the picked LAYER boxes by STEPS grid steps."""
    return lambda c: move_edge(c, layer, side, steps * c.grid, pick)


def edge_at(layer: str, side: str, where, steps: int = 0, pick=any_box):
    """An edit that puts one edge of the picked LAYER boxes at WHERE(c) nm plus STEPS grid steps."""
    return lambda c: set_edge(c, layer, side, lambda b: where(c) + steps * c.grid, pick)


def boundary(y_key: str, below: str, above: str, steps: int):
    """An edit that moves the boundary at Y_KEY between a BELOW band and an ABOVE band by STEPS grid steps,
    so the two layers still meet without a gap or an overlap."""
    return both(edge(below, "top", steps, to_y(y_key)), edge(above, "bottom", steps, from_y(y_key)))


def both(*edits):
    def edit(c):
        for e in edits:
            e(c)
    return edit


def drop(c: CellLayout, layer: str, text: str | None = None) -> None:
    """Delete every shape of LAYER, or only its texts reading TEXT."""
    sh = c.top.shapes(c.li(layer))
    for s in [s for s in sh.each() if text is None or (s.is_text() and s.text_string == text)]:
        sh.erase(s)


def drop_boxes(layer: str, pick):
    """An edit that deletes the picked LAYER boxes."""
    def edit(c):
        sh = c.top.shapes(c.li(layer))
        for s in boxes(c, layer, pick):
            sh.erase(s)
    return edit


def swap_implants(c: CellLayout) -> None:
    """Draw every nsdm box on psdm and every psdm box on nsdm."""
    n, p = [s.box for s in boxes(c, "nsdm")], [s.box for s in boxes(c, "psdm")]
    drop(c, "nsdm")
    drop(c, "psdm")
    for layer, shapes in (("psdm", n), ("nsdm", p)):
        for b in shapes:
            c.box(layer, b.left, b.bottom, b.right, b.top)


def diff_box(bottom_key: str, top_key: str):
    """An edit that adds a diffusion box from BOTTOM_KEY to TOP_KEY, diff_side_inset from both side edges."""
    return lambda c: c.box("diff", nm(c, "diff_side_inset"), nm(c, bottom_key),
                           c.width - nm(c, "diff_side_inset"), nm(c, top_key))


def strip_box(bottom_key: str, top_key: str, dy=lambda c: 0):
    """An edit that adds a tap box x 0..W from BOTTOM_KEY to TOP_KEY, raised by DY(c) nm."""
    return lambda c: c.box("tap", 0, nm(c, bottom_key) + dy(c), c.width, nm(c, top_key) + dy(c))


def mid_row(c: CellLayout) -> int:
    y = c.height // 2
    return y - y % c.grid


def pin_shape(c: CellLayout, net: str) -> kdb.Shape:
    """The pin_layer (li1) pin box that holds the text NET."""
    layer = f"{c.r.choice('pin_layer')}_pin"
    at = [s for s in c.top.shapes(c.li(layer)).each() if s.is_text() and s.text_string == net][0]
    return boxes(c, layer, lambda c, b: b.contains(at.text_pos))[0]


def move_pin_texts(c: CellLayout, net: str, at: kdb.Point) -> None:
    """Move the pin texts NET of the pin_layer to AT."""
    metal = c.r.choice("pin_layer")
    for layer in (f"{metal}_pin", f"{metal}_label"):
        for t in c.top.shapes(c.li(layer)).each():
            if t.is_text() and t.text_string == net:
                t.text_trans = kdb.Trans(at.x, at.y)


def set_pin(c: CellLayout, net: str, shapes: list[kdb.Box]) -> None:
    """Redraw pin NET as SHAPES, with its texts at the centre of the first. The li1 under it stays."""
    layer = f"{c.r.choice('pin_layer')}_pin"
    c.top.shapes(c.li(layer)).erase(pin_shape(c, net))
    for b in shapes:
        c.box(layer, b.left, b.bottom, b.right, b.top)
    move_pin_texts(c, net, shapes[0].center())


def pin_to_track(net: str, side: str, steps: int):
    """An edit that puts the bottom (or left) edge of pin NET STEPS grid steps past the last met1 track
    (m1_offset + k m1_pitch) or vertical track (vtrack_offset + k vtrack_pitch) that crosses it. The pin's
    texts move to the new shape's centre, and the li1 under it stays where it is.

    Moving one edge rather than the whole pin matters because a pin as tall as m1_pitch holds a track
    wherever it moves."""
    def edit(c):
        b = pin_shape(c, net).box
        pitch, offset, lo, hi = ((nm(c, "m1_pitch"), nm(c, "m1_offset"), b.bottom, b.top) if side == "bottom"
                                 else (nm(c, "vtrack_pitch"), nm(c, "vtrack_offset"), b.left, b.right))
        last = offset + (hi - offset) // pitch * pitch
        if last < lo:
            raise LookupError(f"{c.name}: no track crosses pin {net}")
        at = last + steps * c.grid
        set_pin(c, net, [kdb.Box(b.left, at, b.right, b.top) if side == "bottom"
                         else kdb.Box(at, b.bottom, b.right, b.top)])
    return edit


def landing(c: CellLayout, x: int, y: int) -> kdb.Box:
    """The mcon_size mcon centred on the track crossing (X, Y)."""
    size = nm(c, "mcon_size")
    return kdb.Box(x - size // 2, y - size // 2, x - size // 2 + size, y - size // 2 + size)


def held_crossing(c: CellLayout, net: str) -> tuple[int, int]:
    """The lowest and leftmost track crossing whose landing the box of pin NET holds."""
    b = pin_shape(c, net).box
    size = nm(c, "mcon_size")

    def held(lo, hi, pitch_key, offset_key):
        pitch, offset = nm(c, pitch_key), nm(c, offset_key)
        first = offset + (lo - offset) // pitch * pitch
        return [t for t in range(first, hi + 1, pitch) if lo <= t - size // 2 and t - size // 2 + size <= hi]

    xs = held(b.left, b.right, "vtrack_pitch", "vtrack_offset")
    ys = held(b.bottom, b.top, "m1_pitch", "m1_offset")
    if not xs or not ys:
        raise LookupError(f"{c.name}: pin {net} holds no landing")
    return xs[0], ys[0]


def pin_edge_at_landing(net: str, side: str, short: int):
    """An edit that puts one edge (left, right, bottom, top) of pin NET SHORT grid steps inside the edge of
    the landing it holds. At 0 the pin just holds the landing."""
    def edit(c):
        b = pin_shape(c, net).box
        land = landing(c, *held_crossing(c, net))
        inward = short * c.grid
        e = {"left": b.left, "bottom": b.bottom, "right": b.right, "top": b.top}
        e[side] = {"left": land.left + inward, "bottom": land.bottom + inward,
                   "right": land.right - inward, "top": land.top - inward}[side]
        set_pin(c, net, [kdb.Box(e["left"], e["bottom"], e["right"], e["top"])])
    return edit


def pin_split_at_landing(net: str):
    """An edit that redraws pin NET as two boxes that meet on the vertical track of its landing, so that
    only their merged shape holds the landing."""
    def edit(c):
        b = pin_shape(c, net).box
        x, _ = held_crossing(c, net)
        set_pin(c, net, [kdb.Box(b.left, b.bottom, x, b.top), kdb.Box(x, b.bottom, b.right, b.top)])
    return edit


def pin_l_off_crossing(net: str):
    """An edit that redraws pin NET as an L around the crossing of its landing, one arm above the landing
    and one right of it. Each arm holds a whole landing's width across its own track, but the two tracks
    meet off the pin."""
    def edit(c):
        land = landing(c, *held_crossing(c, net))
        size, g = nm(c, "mcon_size"), c.grid
        right = kdb.Box(land.right, land.bottom, land.right + size, land.top + size + g)
        up = kdb.Box(land.left, land.top + g, land.right, land.top + size + g)
        set_pin(c, net, [right, up])
    return edit


# ---------------------------------------------------------------------------------------------- picks
def ndiff(c, b):
    return b.top <= nm(c, "implant_split")


def pdiff(c, b):
    return b.bottom >= nm(c, "implant_split")


def vgnd(c, b):
    """Boxes reaching below the VGND edge (the VGND rail, the p-tap strip and its licon)."""
    return b.bottom < 0


def vpwr(c, b):
    """Boxes reaching above the VPWR edge (the VPWR rail, the n-tap strip and its licon)."""
    return b.top > c.height


def from_y(y_key: str):
    """Boxes whose bottom lies at the [template] key Y_KEY."""
    return lambda c, b: b.bottom == nm(c, y_key)


def to_y(y_key: str):
    """Boxes whose top lies at the [template] key Y_KEY."""
    return lambda c, b: b.top == nm(c, y_key)


def key(name: str):
    return lambda c: nm(c, name)


def right_less(name: str):
    return lambda c: c.width - nm(c, name)


def diff_left_less(name: str):
    """The leftmost diffusion edge less NAME, in nm."""
    return lambda c: min(s.box.left for s in boxes(c, "diff")) - nm(c, name)


def past_left(name: str):
    return lambda c: -nm(c, name)


def past_right(name: str):
    return lambda c: c.width + nm(c, name)


# ---------------------------------------------------------------------------------------------- strips
# V_SENSOR and ro_ptat's LVPWR each enter on a full-height met2 strip, V_SENSOR at v_sensor_x and LVPWR at
# lvpwr_x. Each helper takes the net and its key, V_SENSOR's by default.
def strip(c: CellLayout, x_key: str = "v_sensor_x") -> kdb.Box:
    """A strip, met2 at X_KEY from 0 to row_height, m2.1 m2_width wide."""
    x, hw = nm(c, x_key), nm(c, "m2_width") // 2
    return kdb.Box(x - hw, 0, x + hw, c.height)


def add_strip(net: str = "V_SENSOR", x_key: str = "v_sensor_x"):
    """An edit that adds NET's strip at X_KEY with its pin."""
    def edit(c: CellLayout) -> kdb.Box:
        s = strip(c, x_key)
        c.box("met2", s.left, s.bottom, s.right, s.top)
        c.pin("met2", net, s.left, s.bottom, s.right, s.top)
        return s
    return edit


add_v_sensor = add_strip()
add_lvpwr = add_strip("LVPWR", "lvpwr_x")


def strip_gap(steps: int, net: str = "V_SENSOR", x_key: str = "v_sensor_x"):
    """A second met2 (as wide as the strip, mid-row) vtrack_pitch plus STEPS grid steps right of the strip."""
    def edit(c):
        s = add_strip(net, x_key)(c)
        gap = nm(c, "vtrack_pitch") + steps * c.grid
        y = mid_row(c)
        c.box("met2", s.right + gap, y, s.right + gap + s.width(), y + s.width())
    return edit


v_sensor_gap = strip_gap


def strip_via_on_rail(net: str = "V_SENSOR", x_key: str = "v_sensor_x"):
    """A via under the strip, centred on the VGND rail (as wide as the strip)."""
    def edit(c):
        s = add_strip(net, x_key)(c)
        c.box("via", s.left, -s.width() // 2, s.right, s.width() // 2)
    return edit


def strip_met1_to_rail(net: str = "V_SENSOR", x_key: str = "v_sensor_x"):
    """A via under the strip at mid-row and met1 from it up to the VPWR rail."""
    def edit(c):
        s = add_strip(net, x_key)(c)
        y = mid_row(c)
        c.box("via", s.left, y, s.right, y + s.width())
        c.box("met1", s.left, y, s.right, c.height)
    return edit


def move_strip(steps: int = 0, tracks: int = 0):
    """An edit that moves a cell's strip, its pin and its texts right by STEPS grid steps and TRACKS vertical
    tracks. The via stays where it is."""
    def edit(c):
        dx = steps * c.grid + tracks * nm(c, "vtrack_pitch")
        for layer in ("met2", "met2_pin", "met2_label"):
            for s in c.top.shapes(c.li(layer)).each():
                s.transform(kdb.Trans(dx, 0))
    return edit


move_v_sensor = move_strip


def strip_met1_down(x_key: str = "v_sensor_x"):
    """met1, m1_width wide, from a cell's strip via down to the VGND edge."""
    def edit(c):
        via = boxes(c, "via")[0].box
        x, hw = nm(c, x_key), nm(c, "m1_width") // 2
        c.box("met1", x - hw, 0, x + hw, via.top)
    return edit


def strip_spread(net: str, steps: int):
    """An edit that widens a cell's strip to the right by STEPS grid steps inside the band of the NET rail
    only."""
    def edit(c):
        s = boxes(c, "met2")[0].box
        y, hw = (0 if net == "VGND" else c.height), nm(c, "rail_width") // 2
        c.box("met2", s.right, max(y - hw, 0), s.right + steps * c.grid, min(y + hw, c.height))
    return edit


v_sensor_spread = strip_spread


def strip_met2_on_rail(net: str = "V_SENSOR", x_key: str = "v_sensor_x"):
    """The strip joined by met2 to a run along the VGND rail band."""
    def edit(c):
        add_strip(net, x_key)(c)
        hw = nm(c, "rail_width") // 2
        c.box("met2", 0, -hw, c.width, hw)
    return edit


def rail_run(c):
    """A met2 run along the VGND rail band, joined to a cell's own strip."""
    hw = nm(c, "rail_width") // 2
    c.box("met2", 0, -hw, c.width, hw)


# ---------------------------------------------------------------------------------------------- frontend island
def drawn_with(cell: str, key_name: str, um):
    """A maker that draws CELL by a copy of the rule table with [template] KEY_NAME at UM(r), and writes it
    for the check, which judges it by the true table."""
    def make(r: Rules, folder: Path) -> Path:
        data = copy.deepcopy(r.data)
        data["template"][key_name]["um"] = um(r)
        return write(draw(Rules(data, r.path), cell), folder)
    return make


def island_shape(c: CellLayout) -> kdb.Box:
    """A frontend's n-well island, the n-well box below nwell_bottom."""
    return boxes(c, "nwell", lambda c, b: b.top == nm(c, "nwell_bottom"))[0].box


def move_island_side(c: CellLayout, side: str, gap: int) -> None:
    """Put the island's SIDE edge GAP nm from that side edge of the cell. The psdm over the island, the body
    nsdm beside it and the hvntm band's ends move with it, so that the implant and hvntm items still hold."""
    b = island_shape(c)
    old, new = (b.left, gap) if side == "left" else (b.right, c.width - gap)
    for layer in ("nwell", "psdm", "nsdm", "hvntm"):
        for s in c.top.shapes(c.li(layer)).each():
            if s.is_box() and old in (s.box.left, s.box.right):
                box = s.box
                s.box = kdb.Box(new if box.left == old else box.left, box.bottom,
                                new if box.right == old else box.right, box.top)


def island_side(side: str, steps: int):
    """An edit that puts the island's SIDE edge STEPS grid steps inside island_side_inset of that side edge."""
    def edit(c):
        move_island_side(c, side, nm(c, "island_side_inset") - steps * c.grid)
    return edit


def island_gaps(steps: int):
    """An edit that puts both side edges of the island STEPS grid steps inside half of island_space from the
    cell's side edges, so that two such frontends side by side leave a notch of island_space less 2 x STEPS
    steps between their islands."""
    def edit(c):
        for side in ("left", "right"):
            move_island_side(c, side, nm(c, "island_space") // 2 - steps * c.grid)
    return edit


def lower_stripe(c: CellLayout) -> kdb.Box:
    """P1's lower stripe, standing nwell_enc_pdiff_mv above the island's bottom."""
    y = island_shape(c).bottom + nm(c, "nwell_enc_pdiff_mv")
    return boxes(c, "diff", lambda c, b: b.bottom == y)[0].box


def hvntm_over_p1(c: CellLayout) -> None:
    """hvntm over P1's lower stripe, inside the hvntm band."""
    s = lower_stripe(c)
    c.box("hvntm", s.left, s.bottom, s.right, nm(c, "hvntm_top"))


def p1_under_nsdm(c: CellLayout) -> None:
    """The psdm over the island drawn on nsdm instead."""
    b = island_shape(c)
    pocket = drop_boxes("psdm", lambda c, p: p.bottom == b.bottom)
    pocket(c)
    c.box("nsdm", b.left, b.bottom, b.right, nm(c, "implant_split"))


def drop_island(c: CellLayout) -> None:
    """The island and the psdm over it gone, the body nsdm and the hvntm band whole again."""
    b = island_shape(c)
    for layer in ("nwell", "psdm", "nsdm"):
        drop_boxes(layer, lambda c, p: p.bottom == b.bottom)(c)
    drop_boxes("nsdm", to_y("island_bottom"))(c)
    drop_boxes("hvntm", from_y("hvntm_bottom"))(c)
    c.box("nsdm", 0, nm(c, "edge_psdm_top"), c.width, nm(c, "implant_split"))
    c.box("hvntm", 0, nm(c, "hvntm_bottom"), c.width, nm(c, "hvntm_top"))


# ---------------------------------------------------------------------------------------------- bad inputs
def missing_gds(r, folder):
    return folder / "edgetherm_hv__inv_1.gds"


def garbled_gds(r, folder):
    p = folder / "edgetherm_hv__inv_1.gds"
    p.write_bytes(random.Random(20).randbytes(4096))
    return p


def two_top_cells(r, folder):
    c = draw(r, "inv_1")
    c.ly.create_cell(draw(r, "tap_1").name)
    return write(c, folder)


def no_top_cell(r, folder):
    ly = kdb.Layout()
    ly.dbu = r.dbu
    p = folder / "edgetherm_hv__inv_1.gds"
    ly.write(str(p))
    return p


def not_in_registry(r, folder):
    c = draw(r, "inv_1")
    c.top.name = f"{r.data['meta']['library']}__nocell_1"
    return write(c, folder)


# ---------------------------------------------------------------------------------------------- cases
L, T, F, FL = "inv_1", "tap_1", "frontend_ss16", "fill_1"
RC, RP = "ro_ctat", "ro_ptat"
# a logic cell wide enough to hold a met2 one track right of the LVPWR strip
LW = "nand2_1"
SPLIT = "implant_split"
OVER = "tap_implant_overhang"
BOTH = ((L, ""), (T, "tap_1 "))
FILL = ((FL, "fill_1 "),)
SIDES = (("left", 1), ("right", -1))          # a side edge and the step that moves it inwards
EDGE_BANDS = (("psdm", from_y("edge_psdm_bottom")), ("nsdm", to_y("edge_nsdm_top")))


def _well_overhangs(layer: str, cells=BOTH) -> list[tuple]:
    """LAYER one step short of well_side_overhang on each side, for both cells or for CELLS."""
    return [(f"{prefix}{layer} overhang one step short on the {side}", cell, edge(layer, side, inward), layer)
            for cell, prefix in cells for side, inward in SIDES]


def _edge_bands(cells=BOTH) -> list[tuple]:
    """Each edge of the two edge bands one grid step each way, for both cells or for CELLS."""
    moves = (("edge psdm bottom", lambda s: edge("psdm", "bottom", s, from_y("edge_psdm_bottom"))),
             ("edge psdm top", lambda s: boundary("edge_psdm_top", "psdm", "nsdm", s)),
             ("edge nsdm bottom", lambda s: boundary("edge_nsdm_bottom", "psdm", "nsdm", s)),
             ("edge nsdm top", lambda s: edge("nsdm", "top", s, to_y("edge_nsdm_top"))))
    return [(f"{prefix}{name} one step {way}", cell, move(steps), "implant")
            for cell, prefix in cells for name, move in moves for way, steps in (("low", -1), ("high", 1))]


def _band_overhangs(cell: str) -> list[tuple]:
    """CELL's edge bands one step short of and one step past tap_implant_overhang on each side."""
    return [(f"{cell} {layer} overhang one step {way} on the {side}", cell,
             edge(layer, side, inward if way == "short" else -inward, pick), "implant")
            for layer, pick in EDGE_BANDS for side, inward in SIDES for way in ("short", "long")]


def _tap_strips(cell: str, prefix: str = "") -> list[tuple]:
    """Each edge of both of CELL's tap strips one grid step in and one out."""
    out = {"left": -1, "bottom": -1, "right": 1, "top": 1}
    return [(f"{prefix}{name} strip {side} one step {way}", cell,
             edge("tap", side, out[side] * (1 if way == "out" else -1), pick), "taps")
            for name, pick in (("p-tap", vgnd), ("n-tap", vpwr)) for side in out for way in ("out", "in")]


def _side_insets() -> list[tuple]:
    """Each diffusion row one step inside diff_side_inset and at it, on both sides."""
    cases = []
    for name, pick in (("n-diffusion", ndiff), ("p-diffusion", pdiff)):
        for side, where, inward in (("left", key("diff_side_inset"), -1),
                                    ("right", right_less("diff_side_inset"), 1)):
            cases += [(f"{name} one step inside the {side} inset", L,
                       edge_at("diff", side, where, inward, pick), "diffusion"),
                      (f"{name} at the {side} inset", L, edge_at("diff", side, where, 0, pick), None)]
    return cases


def _pin_landings() -> list[tuple]:
    """Pin A's bottom and top edges and pin Y's left and right edges one step inside the landing that the
    pin holds, and at it. Each of these pins holds one track crossing, so no other landing hides a fault."""
    return [(f"pin {net} {side} edge {'one step inside' if short else 'at'} its landing", L,
             pin_edge_at_landing(net, side, short), "pin" if short else None)
            for net, side in (("A", "bottom"), ("A", "top"), ("Y", "left"), ("Y", "right"))
            for short in (1, 0)]


def _edited(name, cell, edit, fails):
    return Case(name, edited(cell, edit), fails)


CASES = [_edited(*a) for a in [
    ("clean inv_1", L, None, None),
    ("clean tap_1", T, None, None),

    # outline: row_height, site_width
    ("outline one step wider than whole sites", L, edge("prboundary", "right", 1), "outline"),
    ("outline one step narrower than whole sites", L, edge("prboundary", "right", -1), "outline"),
    ("outline one step taller than row_height", L, edge("prboundary", "top", 1), "outline"),
    ("outline one step shorter than row_height", L, edge("prboundary", "top", -1), "outline"),
    ("outline one step off the origin", L, both(edge("prboundary", "left", 1), edge("prboundary", "right", 1)),
     "outline"),
    ("outline in two boxes", L, lambda c: c.box("prboundary", 0, 0, c.width, c.height), "outline"),

    # rails: rail_width, rail_li1_width, met1 pin texts
    ("VGND met1 rail one step narrow", L, edge("met1", "top", -1, vgnd), "rail"),
    ("VPWR met1 rail one step narrow", L, edge("met1", "bottom", 1, vpwr), "rail"),
    ("VGND met1 rail one step short of the right edge", L, edge("met1", "right", -1, vgnd), "rail"),
    ("VPWR li1 rail one step narrow", L, edge("li1", "bottom", 1, vpwr), "rail"),
    ("tap_1 VGND li1 rail one step narrow", T, edge("li1", "bottom", 1, vgnd), "rail"),
    ("VGND rail without its pin text", L, lambda c: drop(c, "met1_pin", "VGND"), "rail"),

    # n-well: nwell_bottom exactly, nwell_top and well_side_overhang at least
    ("nwell bottom one step low", L, edge("nwell", "bottom", -1), "nwell"),
    ("nwell bottom one step high", L, edge("nwell", "bottom", 1), "nwell"),
    ("tap_1 nwell bottom one step low", T, edge("nwell", "bottom", -1), "nwell"),
    ("nwell top one step low", L, edge("nwell", "top", -1), "nwell"),
    # raise hvi with the n-well, since hvi must cover every n-well shape
    ("nwell top one step high", L, both(edge("nwell", "top", 1), edge("hvi", "top", 1)), None),
    *_well_overhangs("nwell"),

    # hvi: hvi_bottom at most, hvi_top and well_side_overhang at least, every n-well shape
    ("hvi bottom one step high", L, edge("hvi", "bottom", 1), "hvi"),
    ("hvi bottom one step low", L, edge("hvi", "bottom", -1), None),
    ("hvi top one step low", L, edge("hvi", "top", -1), "hvi"),
    ("hvi top one step high", L, edge("hvi", "top", 1), None),
    *_well_overhangs("hvi"),
    ("nwell one step past the hvi", L, edge("nwell", "left", -1), "hvi"),

    # hvi: hvi_enc_difftap around every tap and diffusion, with no flipped row beyond the cell
    ("tap_1 hvi bottom one step inside hvi_enc_difftap", T, edge("hvi", "bottom", 1), "hvi"),
    ("tap_1 hvi bottom one step under hvi_bottom", T, edge("hvi", "bottom", -1), None),
    ("tap_1 hvi bottom above the p-tap strip's bottom", T, edge_at("hvi", "bottom", key("ptap_bottom"), 1), "hvi"),
    ("inv_1 hvi left edge one step inside hvi_enc_difftap of its diffusion", L,
     edge_at("hvi", "left", diff_left_less("hvi_enc_difftap"), 1), "hvi"),
    # the same edge at hvi_enc_difftap still fails the overhang, well_side_overhang past the side edge
    ("inv_1 hvi left edge at hvi_enc_difftap of its diffusion", L,
     edge_at("hvi", "left", diff_left_less("hvi_enc_difftap")), "hvi"),

    # hvntm: hvntm_bottom, hvntm_top, every n-diffusion inside
    ("hvntm bottom one step high", L, edge("hvntm", "bottom", 1), "hvntm"),
    ("hvntm bottom one step low", L, edge("hvntm", "bottom", -1), "hvntm"),
    ("hvntm top one step low", L, edge("hvntm", "top", -1), "hvntm"),
    ("hvntm top one step high", L, edge("hvntm", "top", 1), "hvntm"),
    ("n-diffusion one step below hvntm_bottom", L,
     edge_at("diff", "bottom", key("hvntm_bottom"), -1, ndiff), "hvntm"),
    ("n-diffusion one step above hvntm_top", L, edge_at("diff", "top", key("hvntm_top"), 1, ndiff), "hvntm"),

    # implants: body bands at implant_split, edge bands, tap_1's edge-band overhang
    ("implant split one step up", L, boundary(SPLIT, "nsdm", "psdm", 1), "implant"),
    ("implant split one step down", L, boundary(SPLIT, "nsdm", "psdm", -1), "implant"),
    ("body nsdm one step short of the right edge", L, edge("nsdm", "right", -1, to_y(SPLIT)), "implant"),
    *_edge_bands(),
    *_band_overhangs(T),
    ("psdm overhang in a logic cell", L, both(
        edge_at("psdm", "left", past_left(OVER), 0, EDGE_BANDS[0][1]),
        edge_at("psdm", "right", past_right(OVER), 0, EDGE_BANDS[0][1])), "implant"),
    ("nsdm overhang in a logic cell", L, both(
        edge_at("nsdm", "left", past_left(OVER), 0, EDGE_BANDS[1][1]),
        edge_at("nsdm", "right", past_right(OVER), 0, EDGE_BANDS[1][1])), "implant"),
    ("tap_1 body psdm overhang", T, edge_at("psdm", "right", past_right(OVER), 0, from_y(SPLIT)), "implant"),

    # taps: logic cells carry VPB and VNB, tap_1 exactly two strips with their implant and licon
    ("logic cell with a p-tap strip", L, strip_box("ptap_bottom", "ptap_top"), "taps"),
    ("logic cell without its VPB text", L, lambda c: drop(c, "nwell_pin", "VPB"), "taps"),
    ("logic cell without its VNB text", L, lambda c: drop(c, "pwell_pin", "VNB"), "taps"),
    *_tap_strips(T),
    ("p-tap strip without its licon", T, drop_boxes("licon1", vgnd), "taps"),
    ("n-tap strip without its licon", T, drop_boxes("licon1", vpwr), "taps"),
    ("tap_1 with a third tap strip", T,
     strip_box("ptap_bottom", "ptap_top", lambda c: mid_row(c) - nm(c, "ptap_bottom")), "taps"),
    ("tap_1 with its implants swapped", T, swap_implants, "taps"),
    ("tap_1 with a VPB text", T, lambda c: c.text("nwell_pin", "VPB", c.width // 2, c.height // 2), "taps"),
    ("tap_1 without taps", T, lambda c: drop(c, "tap"), "layers"),
    ("tap_1 without licon", T, lambda c: drop(c, "licon1"), "layers"),

    # diffusion: ndiff_floor, pdiff_ceiling, diff_side_inset
    ("n-diffusion one step under ndiff_floor", L, edge_at("diff", "bottom", key("ndiff_floor"), -1, ndiff),
     "diffusion"),
    ("n-diffusion at ndiff_floor", L, edge_at("diff", "bottom", key("ndiff_floor"), 0, ndiff), None),
    ("p-diffusion one step over pdiff_ceiling", L, edge_at("diff", "top", key("pdiff_ceiling"), 1, pdiff),
     "diffusion"),
    ("p-diffusion at pdiff_ceiling", L, edge_at("diff", "top", key("pdiff_ceiling"), 0, pdiff), None),
    *_side_insets(),
    ("logic cell without diffusion", L, lambda c: drop(c, "diff"), "layers"),

    # pins: an mcon_size landing where a met1 track (m1_offset, m1_pitch) crosses a vertical track
    # (vtrack_offset, vtrack_pitch)
    ("pin A one step above its met1 track", L, pin_to_track("A", "bottom", 1), "pin"),
    ("pin A with its bottom edge on its met1 track", L, pin_to_track("A", "bottom", 0), "pin"),
    ("pin Y one step right of its vertical track", L, pin_to_track("Y", "left", 1), "pin"),
    ("pin Y with its left edge on its vertical track", L, pin_to_track("Y", "left", 0), "pin"),
    *_pin_landings(),
    ("pin A in two boxes that meet under its landing", L, pin_split_at_landing("A"), None),
    ("pin A as an L whose tracks cross off the pin", L, pin_l_off_crossing("A"), "pin"),
    ("pin shape without its text", L, lambda c: drop(c, "li1_pin", "A"), "pin"),

    # V_SENSOR: one full-height met2 strip, alone within vtrack_pitch, never on a rail
    ("V_SENSOR strip", L, add_v_sensor, None),
    ("V_SENSOR strip one step short of the top", L, both(add_v_sensor, edge("met2", "top", -1)), "V_SENSOR"),
    ("V_SENSOR strip merged onto the VGND rail by a via", L, strip_via_on_rail(), "V_SENSOR"),
    ("V_SENSOR strip merged onto the VPWR rail by met1", L, strip_met1_to_rail(), "V_SENSOR"),
    ("V_SENSOR strip merged onto the VGND rail band by met2", L, strip_met2_on_rail(), "V_SENSOR"),
    ("second met2 one step within one track of V_SENSOR", L, v_sensor_gap(-1), "V_SENSOR"),
    ("second met2 one track from V_SENSOR", L, v_sensor_gap(0), None),
    ("V_SENSOR text on met1", L, lambda c: c.text("met1_label", "V_SENSOR", 0, 0), "V_SENSOR"),
    ("missing hvi layer", L, lambda c: drop(c, "hvi"), "layers"),

    # frontend: tap strips and edge bands as a tap cell, no body ports, its V_SENSOR strip at v_sensor_x
    ("clean frontend_ss16", F, None, None),
    *_band_overhangs(F),
    *_tap_strips(F, "frontend_ss16 "),
    ("frontend_ss16 without its n-tap licons", F, drop_boxes("licon1", vpwr), "taps"),
    ("frontend_ss16 with a VNB text", F, lambda c: c.text("pwell_pin", "VNB", c.width // 2, mid_row(c)), "taps"),
    ("frontend_ss16 p-diffusion one step over pdiff_ceiling", F,
     edge_at("diff", "top", key("pdiff_ceiling"), 1, pdiff), "diffusion"),
    ("frontend_ss16 without V_SENSOR texts", F, both(lambda c: drop(c, "met2_pin", "V_SENSOR"),
                                                      lambda c: drop(c, "met2_label", "V_SENSOR")), "V_SENSOR"),
    ("frontend_ss16 without met2", F, both(*(lambda c, layer=layer: drop(c, layer)
                                            for layer in ("met2", "met2_pin", "met2_label"))), "V_SENSOR"),
    ("frontend_ss16 V_SENSOR one step left of v_sensor_x", F, move_v_sensor(steps=-1), "V_SENSOR"),
    ("frontend_ss16 V_SENSOR one step right of v_sensor_x", F, move_v_sensor(steps=1), "V_SENSOR"),
    ("frontend_ss16 V_SENSOR one track left", F, move_v_sensor(tracks=-1), "V_SENSOR"),
    ("frontend_ss16 V_SENSOR one track right", F, move_v_sensor(tracks=1), "V_SENSOR"),
    ("frontend_ss16 V_SENSOR one step short of the bottom", F, edge("met2", "bottom", 1), "V_SENSOR"),
    ("frontend_ss16 V_SENSOR met1 run down onto the VGND rail", F,
     strip_met1_down(), "V_SENSOR"),
    ("frontend_ss16 V_SENSOR one step wider in the VPWR rail band", F, v_sensor_spread("VPWR", 1), "V_SENSOR"),
    ("frontend_ss16 V_SENSOR run along the VGND rail band", F, strip_met2_on_rail(), "V_SENSOR"),
    ("logic cell V_SENSOR one step right of v_sensor_x", L, both(add_v_sensor, edge("met2", "right", 1)),
     "V_SENSOR"),

    # ring: tapless as a logic cell, and ro_ptat's LVPWR strip at lvpwr_x, alone within vtrack_pitch and never
    # on a rail, as V_SENSOR's
    ("clean ro_ctat", RC, None, None),
    ("clean ro_ptat", RP, None, None),
    ("ro_ctat with a p-tap strip", RC, strip_box("ptap_bottom", "ptap_top"), "taps"),
    ("ro_ptat without its VPB text", RP, lambda c: drop(c, "nwell_pin", "VPB"), "taps"),
    ("ro_ptat without LVPWR texts", RP, both(lambda c: drop(c, "met2_pin", "LVPWR"),
                                            lambda c: drop(c, "met2_label", "LVPWR")), "LVPWR"),
    ("ro_ptat without met2", RP, both(*(lambda c, layer=layer: drop(c, layer)
                                        for layer in ("met2", "met2_pin", "met2_label"))), "LVPWR"),
    ("ro_ptat LVPWR one step left of lvpwr_x", RP, move_strip(steps=-1), "LVPWR"),
    ("ro_ptat LVPWR one step right of lvpwr_x", RP, move_strip(steps=1), "LVPWR"),
    ("ro_ptat LVPWR one track left, on V_SENSOR's track", RP, move_strip(tracks=-1), "LVPWR"),
    ("ro_ptat LVPWR one track right", RP, move_strip(tracks=1), "LVPWR"),
    ("ro_ptat LVPWR one step short of the bottom", RP, edge("met2", "bottom", 1), "LVPWR"),
    ("ro_ptat LVPWR one step short of the top", RP, edge("met2", "top", -1), "LVPWR"),
    ("ro_ptat LVPWR met1 run down onto the VGND rail", RP, strip_met1_down("lvpwr_x"), "LVPWR"),
    ("ro_ptat LVPWR one step wider in the VPWR rail band", RP, strip_spread("VPWR", 1), "LVPWR"),
    ("ro_ptat LVPWR run along the VGND rail band", RP, rail_run, "LVPWR"),
    ("ro_ptat LVPWR text on met1", RP, lambda c: c.text("met1_label", "LVPWR", 0, 0), "LVPWR"),
    ("ro_ptat LVPWR text on li1", RP, lambda c: c.text("li1_label", "LVPWR", 0, mid_row(c)), "LVPWR"),
    ("LVPWR strip on a logic cell", LW, add_lvpwr, None),
    ("LVPWR strip merged onto the VGND rail by a via", LW, strip_via_on_rail("LVPWR", "lvpwr_x"), "LVPWR"),
    ("LVPWR strip merged onto the VPWR rail by met1", LW, strip_met1_to_rail("LVPWR", "lvpwr_x"), "LVPWR"),
    ("second met2 one step within one track of LVPWR", LW, strip_gap(-1, "LVPWR", "lvpwr_x"), "LVPWR"),
    ("second met2 one track from LVPWR", LW, strip_gap(0, "LVPWR", "lvpwr_x"), None),
    ("logic cell LVPWR one step right of lvpwr_x", LW, both(add_lvpwr, edge("met2", "right", 1)), "LVPWR"),
    ("V_SENSOR and LVPWR strips on neighbouring tracks of one cell", LW, both(add_v_sensor, add_lvpwr), "LVPWR"),

    # frontend island: island_bottom, island_side_inset, island_space, psdm and no hvntm over P1
    ("frontend_ss16 island one step inside island_side_inset on the left", F, island_side("left", 1),
     "frontend island"),
    ("frontend_ss16 island one step inside island_side_inset on the right", F, island_side("right", 1),
     "frontend island"),
    ("frontend_ss16 with hvntm over P1", F, hvntm_over_p1, "frontend island"),
    ("frontend_ss16 with P1 under nsdm", F, p1_under_nsdm, "frontend island"),
    ("frontend_ss16 without its island", F, drop_island, "frontend island"),

    # fill: wells, bands and rails as a logic cell, its body ports, no diffusion, no tap and no other pin
    ("clean fill_1", FL, None, None),
    ("fill_1 VPWR met1 rail one step narrow", FL, edge("met1", "bottom", 1, vpwr), "rail"),
    ("fill_1 nwell bottom one step low", FL, edge("nwell", "bottom", -1), "nwell"),
    ("fill_1 nwell top one step low", FL, edge("nwell", "top", -1), "nwell"),
    *_well_overhangs("nwell", FILL),
    ("fill_1 hvi bottom one step high", FL, edge("hvi", "bottom", 1), "hvi"),
    *_well_overhangs("hvi", FILL),
    ("fill_1 hvntm top one step high", FL, edge("hvntm", "top", 1), "hvntm"),
    ("fill_1 without hvntm", FL, lambda c: drop(c, "hvntm"), "layers"),
    ("fill_1 implant split one step up", FL, boundary(SPLIT, "nsdm", "psdm", 1), "implant"),
    *_edge_bands(FILL),
    ("fill_1 psdm overhang as a tap cell's", FL, both(
        edge_at("psdm", "left", past_left(OVER), 0, EDGE_BANDS[0][1]),
        edge_at("psdm", "right", past_right(OVER), 0, EDGE_BANDS[0][1])), "implant"),
    ("fill_1 with an n-diffusion", FL, diff_box("ndiff_floor", "ndiff_top"), "diffusion"),
    ("fill_1 with a p-diffusion", FL, diff_box("pdiff_bottom", "pdiff_ceiling"), "diffusion"),
    ("fill_1 with a p-tap strip", FL, strip_box("ptap_bottom", "ptap_top"), "taps"),
    ("fill_1 with an n-tap strip", FL, strip_box("ntap_bottom", "ntap_top"), "taps"),
    ("fill_1 without its VPB text", FL, lambda c: drop(c, "nwell_pin", "VPB"), "taps"),
    ("fill_1 without its VNB text", FL, lambda c: drop(c, "pwell_pin", "VNB"), "taps"),
    ("fill_1 with a signal pin", FL,
     lambda c: c.pin("li1", "A", 0, mid_row(c), c.width, mid_row(c) + nm(c, "m1_pitch")), "pin"),
    ("fill_1 with a V_SENSOR text", FL, lambda c: c.text("met2_pin", "V_SENSOR", c.width // 2, mid_row(c)), "pin"),
    ("fill_1 with an LVPWR text", FL, lambda c: c.text("met2_pin", "LVPWR", c.width // 2, mid_row(c)), "pin"),
]] + [
    # Frontends mirrored about VGND face their islands across it, and an island one step low leaves 1.99 um,
    # under nwell.8. Two frontends side by side whose islands come one step inside half of island_space from
    # both side edges leave a notch of 1.99 um between their islands.
    Case("frontend_ss16 drawn with its island one step under island_bottom, mirrored about VGND",
         drawn_with(F, "island_bottom", lambda r: r.data["template"]["island_bottom"]["um"] - r.grid),
         "frontend island"),
    Case("frontend_ss16 drawn with no island_space",
         drawn_with(F, "island_space", lambda r: 0.0), "frontend island"),
    # a frontend drawn with hvi from the p-tap strip's bottom, where the strip lies on hvi's edge
    Case("frontend_ss16 drawn with hvi_bottom at ptap_bottom",
         drawn_with(F, "hvi_bottom", lambda r: r.data["template"]["ptap_bottom"]["um"]), "hvi"),
    Case("frontend_ss16 with its island one step inside half of island_space from both side edges",
         edited(F, island_gaps(1)), "frontend island"),

    # inputs the check cannot judge, each of which fails
    Case("missing GDS", missing_gds, "gds"),
    Case("garbled GDS", garbled_gds, "gds"),
    Case("GDS with two top cells", two_top_cells, "gds"),
    Case("GDS with no top cell", no_top_cell, "gds"),
    Case("cell outside the registry", not_in_registry, "cell"),
]
