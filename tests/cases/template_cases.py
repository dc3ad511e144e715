"""Test layouts for the template check (architecture section 10): the real cells, each moved just past one limit.

A case draws a cell with the registry's draw(), edits the copy by one grid step ([meta] grid_um, 0.005 um)
or adds one deliberate fault, and writes the GDS into the test's folder (pytest's tmp_path). No GDS is
committed. Every length is read from the rule table: a [template] or [kit] key, or the cell's own shapes.
`fails` names the check item that must fail; None means the case must pass.
"""
from __future__ import annotations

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
    fails: str | None                     # the failing item ("nwell", "pin", ...), None: passes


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
    """An edit: move one edge of the picked LAYER boxes by STEPS grid steps ([meta] grid_um 0.005 um)."""
    return lambda c: move_edge(c, layer, side, steps * c.grid, pick)


def edge_at(layer: str, side: str, where, steps: int = 0, pick=any_box):
    """An edit: put one edge of the picked LAYER boxes at WHERE(c) nm plus STEPS grid steps."""
    return lambda c: set_edge(c, layer, side, lambda b: where(c) + steps * c.grid, pick)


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


def pin_shape(c: CellLayout, net: str) -> kdb.Shape:
    """The pin_layer (li1) pin box that holds the text NET."""
    layer = f"{c.r.choice('pin_layer')}_pin"
    at = [s for s in c.top.shapes(c.li(layer)).each() if s.is_text() and s.text_string == net][0]
    return boxes(c, layer, lambda c, b: b.contains(at.text_pos))[0]


def shift_pin(c: CellLayout, net: str, dx: int, dy: int) -> None:
    """Move a pin shape and its texts by (dx, dy) nm, leaving the li1 under it where it is."""
    metal = c.r.choice("pin_layer")
    moved = [pin_shape(c, net)] + [s for layer in (f"{metal}_pin", f"{metal}_label")
                                   for s in c.top.shapes(c.li(layer)).each()
                                   if s.is_text() and s.text_string == net]
    for s in moved:
        s.transform(kdb.Trans(dx, dy))


def pin_to_track(net: str, side: str, steps: int):
    """An edit: move pin NET so its bottom (or left) edge lies STEPS grid steps past the next met1 track
    (m1_offset + k m1_pitch) or vertical track (vtrack_offset + k vtrack_pitch)."""
    def edit(c):
        b = pin_shape(c, net).box
        pitch, offset, v = ((nm(c, "m1_pitch"), nm(c, "m1_offset"), b.bottom) if side == "bottom"
                            else (nm(c, "vtrack_pitch"), nm(c, "vtrack_offset"), b.left))
        d = offset + -(-(v - offset) // pitch) * pitch - v + steps * c.grid
        shift_pin(c, net, 0, d) if side == "bottom" else shift_pin(c, net, d, 0)
    return edit


# ---------------------------------------------------------------------------------------------- picks
def ndiff(c, b):
    return b.top <= nm(c, "implant_split")


def pdiff(c, b):
    return b.bottom >= nm(c, "implant_split")


def vgnd(c, b):
    return b.bottom < 0


def vpwr(c, b):
    return b.top > c.height


def from_y(y_key: str | None):
    """Boxes whose bottom lies at the [template] key Y_KEY (None: at the cell's bottom edge, y 0)."""
    return lambda c, b: b.bottom == (nm(c, y_key) if y_key else 0)


def to_y(y_key: str):
    """Boxes whose top lies at the [template] key Y_KEY."""
    return lambda c, b: b.top == nm(c, y_key)


def key(name: str):
    return lambda c: nm(c, name)


def right_less(name: str):
    return lambda c: c.width - nm(c, name)


# ---------------------------------------------------------------------------------------------- V_SENSOR
def strip(c: CellLayout) -> kdb.Box:
    """A V_SENSOR strip: met2 on the first vertical track (vtrack_offset), 0 to row_height, as wide as m1.1
    m1_width 0.14 um (the kit's met2 minimum width, m2.1, is the same)."""
    x, hw = nm(c, "vtrack_offset"), nm(c, "m1_width") // 2
    return kdb.Box(x - hw, 0, x + hw, c.height)


def add_v_sensor(c: CellLayout) -> kdb.Box:
    s = strip(c)
    c.box("met2", s.left, s.bottom, s.right, s.top)
    c.pin("met2", "V_SENSOR", s.left, s.bottom, s.right, s.top)
    return s


def v_sensor_gap(steps: int):
    """A second met2 (as wide as the strip, mid-row) vtrack_pitch plus STEPS grid steps right of the strip."""
    def edit(c):
        s = add_v_sensor(c)
        gap = nm(c, "vtrack_pitch") + steps * c.grid
        y = c.height // 2
        y -= y % c.grid
        c.box("met2", s.right + gap, y, s.right + gap + s.width(), y + s.width())
    return edit


def v_sensor_via_on_rail(c):
    """A via under the strip, centred on the VGND rail (as wide as the strip)."""
    s = add_v_sensor(c)
    c.box("via", s.left, -s.width() // 2, s.right, s.width() // 2)


def v_sensor_met1_to_rail(c):
    """A via under the strip at mid-row and met1 from it up to the VPWR rail."""
    s = add_v_sensor(c)
    y = c.height // 2
    y -= y % c.grid
    c.box("via", s.left, y, s.right, y + s.width())
    c.box("met1", s.left, y, s.right, c.height)


def v_sensor_met2_on_rail(c):
    """The strip joined by met2 to a run along the VGND rail band."""
    add_v_sensor(c)
    hw = nm(c, "rail_width") // 2
    c.box("met2", 0, -hw, c.width, hw)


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
L, T = "inv_1", "tap_1"
SPLIT = "implant_split"


def _edited(name, cell, edit, fails):
    return Case(name, edited(cell, edit), fails)


CASES = [_edited(*a) for a in (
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
    # n-well: nwell_bottom, nwell_top, full width
    ("nwell bottom one step low", L, edge("nwell", "bottom", -1), "nwell"),
    ("nwell bottom one step high", L, edge("nwell", "bottom", 1), "nwell"),
    ("nwell top one step low", L, edge("nwell", "top", -1), "nwell"),
    ("nwell top one step high", L, edge("nwell", "top", 1), "nwell"),
    ("nwell one step short of the right edge", L, edge("nwell", "right", -1), "nwell"),
    ("tap_1 nwell bottom one step low", T, edge("nwell", "bottom", -1), "nwell"),
    # hvi: hvi_bottom, hvi_top, the outline, every n-well shape
    ("hvi one step short of the outline's right edge", L, edge("hvi", "right", -1), "hvi"),
    ("hvi bottom one step above the outline", L, edge("hvi", "bottom", 1), "hvi"),
    ("tap_1 hvi top one step under the n-well top", T, edge("hvi", "top", -1), "hvi"),
    ("tap_1 hvi one step short of the n-well overhang", T, edge("hvi", "right", -1), "hvi"),
    # hvntm: hvntm_bottom, hvntm_top, every n-diffusion inside
    ("hvntm bottom one step high", L, edge("hvntm", "bottom", 1), "hvntm"),
    ("hvntm bottom one step low", L, edge("hvntm", "bottom", -1), "hvntm"),
    ("hvntm top one step low", L, edge("hvntm", "top", -1), "hvntm"),
    ("hvntm top one step high", L, edge("hvntm", "top", 1), "hvntm"),
    ("n-diffusion one step below hvntm_bottom", L,
     edge_at("diff", "bottom", key("hvntm_bottom"), -1, ndiff), "hvntm"),
    ("n-diffusion at hvntm_bottom", L, edge_at("diff", "bottom", key("hvntm_bottom"), 0, ndiff), None),
    # implants: implant_split; the tap pattern of draw_tap_implants (ptap_psdm_top, ntap_nsdm_bottom)
    ("implant split one step up", L, both(edge("nsdm", "top", 1), edge("psdm", "bottom", 1)), "implant"),
    ("implant split one step down", L, both(edge("nsdm", "top", -1), edge("psdm", "bottom", -1)), "implant"),
    ("nsdm one step short of the right edge", L, edge("nsdm", "right", -1), "implant"),
    ("tap_1 ptap_psdm_top one step up", T,
     both(edge("psdm", "top", 1, from_y(None)), edge("nsdm", "bottom", 1, to_y(SPLIT))), "implant"),
    ("tap_1 ptap_psdm_top one step down", T,
     both(edge("psdm", "top", -1, from_y(None)), edge("nsdm", "bottom", -1, to_y(SPLIT))), "implant"),
    ("tap_1 ntap_nsdm_bottom one step up", T,
     both(edge("psdm", "top", 1, from_y(SPLIT)), edge("nsdm", "bottom", 1, to_y("row_height"))), "implant"),
    ("tap_1 ntap_nsdm_bottom one step down", T,
     both(edge("psdm", "top", -1, from_y(SPLIT)), edge("nsdm", "bottom", -1, to_y("row_height"))), "implant"),
    ("tap_1 drawn with the logic implants", T, both(
        lambda c: (drop(c, "nsdm"), drop(c, "psdm")),
        lambda c: c.box("nsdm", 0, 0, c.width, nm(c, SPLIT)),
        lambda c: c.box("psdm", 0, nm(c, SPLIT), c.width, c.height)), "implant"),
    # keep-outs from the side edges: ndiff_edge_keepout, pdiff_edge_keepout
    ("n-diffusion one step inside the left keep-out", L,
     edge_at("diff", "left", key("ndiff_edge_keepout"), -1, ndiff), "keepout"),
    ("n-diffusion at the left keep-out", L, edge_at("diff", "left", key("ndiff_edge_keepout"), 0, ndiff), None),
    ("n-diffusion one step inside the right keep-out", L,
     edge_at("diff", "right", right_less("ndiff_edge_keepout"), 1, ndiff), "keepout"),
    ("n-diffusion at the right keep-out", L,
     edge_at("diff", "right", right_less("ndiff_edge_keepout"), 0, ndiff), None),
    ("p-diffusion one step inside the left keep-out", L,
     edge_at("diff", "left", key("pdiff_edge_keepout"), -1, pdiff), "keepout"),
    ("p-diffusion at the left keep-out", L, edge_at("diff", "left", key("pdiff_edge_keepout"), 0, pdiff), None),
    ("p-diffusion one step inside the right keep-out", L,
     edge_at("diff", "right", right_less("pdiff_edge_keepout"), 1, pdiff), "keepout"),
    ("p-diffusion at the right keep-out", L,
     edge_at("diff", "right", right_less("pdiff_edge_keepout"), 0, pdiff), None),
    # separate-tap policy
    ("tap shape in a logic cell", L, lambda c: c.box(
        "tap", nm(c, "tap_x0"), nm(c, "ptap_bottom"), nm(c, "tap_x1"), nm(c, "ptap_top")), "taps"),
    ("logic cell without its VPB text", L, lambda c: drop(c, "nwell_pin", "VPB"), "taps"),
    ("logic cell without its VNB text", L, lambda c: drop(c, "pwell_pin", "VNB"), "taps"),
    ("tap_1 with a VPB text", T, lambda c: c.text("nwell_pin", "VPB", c.width // 2, c.height // 2), "taps"),
    ("tap_1 without taps", T, lambda c: drop(c, "tap"), "layers"),
    # pins: met1 tracks (m1_offset, m1_pitch) and vertical tracks (vtrack_offset, vtrack_pitch)
    ("pin A one step above its met1 track", L, pin_to_track("A", "bottom", 1), "pin"),
    ("pin A with its bottom edge on its met1 track", L, pin_to_track("A", "bottom", 0), None),
    ("pin Y one step right of its vertical track", L, pin_to_track("Y", "left", 1), "pin"),
    ("pin Y with its left edge on its vertical track", L, pin_to_track("Y", "left", 0), None),
    ("pin shape without its text", L, lambda c: drop(c, "li1_pin", "A"), "pin"),
    # V_SENSOR: one full-height met2 strip, alone within vtrack_pitch, never on a rail
    ("V_SENSOR strip", L, add_v_sensor, None),
    ("V_SENSOR strip one step short of the top", L, both(add_v_sensor, edge("met2", "top", -1)), "V_SENSOR"),
    ("V_SENSOR strip merged onto the VGND rail by a via", L, v_sensor_via_on_rail, "V_SENSOR"),
    ("V_SENSOR strip merged onto the VPWR rail by met1", L, v_sensor_met1_to_rail, "V_SENSOR"),
    ("V_SENSOR strip merged onto the VGND rail band by met2", L, v_sensor_met2_on_rail, "V_SENSOR"),
    ("second met2 one step within one track of V_SENSOR", L, v_sensor_gap(-1), "V_SENSOR"),
    ("second met2 one track from V_SENSOR", L, v_sensor_gap(0), None),
    ("V_SENSOR text on met1", L, lambda c: c.text("met1_label", "V_SENSOR", 0, 0), "V_SENSOR"),
    ("missing hvi layer", L, lambda c: drop(c, "hvi"), "layers"),
)] + [
    # inputs the check cannot judge: each fails
    Case("missing GDS", missing_gds, "gds"),
    Case("garbled GDS", garbled_gds, "gds"),
    Case("GDS with two top cells", two_top_cells, "gds"),
    Case("GDS with no top cell", no_top_cell, "gds"),
    Case("cell outside the registry", not_in_registry, "cell"),
]
