"""Row template check."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from ..cells import registry
from ..rules import RuleError, Rules, load

V_SENSOR = "V_SENSOR"
LVPWR = "LVPWR"
BODY_PORTS = ("VPB", "VNB")
RAILS = ("VGND", "VPWR")
KINDS = ("logic", "fill", "tap", "frontend", "ring")
# kinds that leave their taps to tap_1 and carry the body ports
TAPLESS = ("logic", "fill", "ring")


class CannotCheck(Exception):
    """The input cannot be judged, and the cell fails with this reason."""


class _Cell:
    """One cell read from its GDS, with its kind, its outline width and the rule table."""

    def __init__(self, r: Rules, path: Path):
        self.r = r
        self.path = path
        if not path.is_file():
            raise CannotCheck(f"gds: {path}: no such file")
        self.ly = kdb.Layout()
        try:
            self.ly.read(str(path))
        except RuntimeError as e:
            raise CannotCheck(f"gds: {path}: not a readable GDS: {e}") from e
        if abs(self.ly.dbu - r.dbu) > 1e-12:
            raise CannotCheck(f"gds: database unit {self.ly.dbu} um, the rule table's dbu_um is {r.dbu} um")
        tops = list(self.ly.top_cells())
        if len(tops) != 1:
            raise CannotCheck(f"gds: {len(tops)} top cells ({', '.join(c.name for c in tops) or 'none'}), "
                              "a cell GDS holds exactly one")
        self.top = tops[0]
        self.name = self.top.name
        prefix = f"{r.data['meta']['library']}__"
        short = self.name[len(prefix):] if self.name.startswith(prefix) else None
        cells = registry()
        if short not in cells:
            raise CannotCheck(f"cell: {self.name} is not {prefix}<cell> for a cell of the registry")
        self.kind = cells[short][0].kind
        self.ports = cells[short][0].ports
        if self.kind not in KINDS:
            raise CannotCheck(f"cell: registry kind {self.kind!r} is not one of {', '.join(KINDS)}")
        self.W = max(0, self.raw("prboundary").bbox().width())

    # layers ------------------------------------------------------------------------------------
    def index(self, name: str):
        a, b = self.r.layer(name)
        return self.ly.find_layer(a, b)

    def has(self, name: str) -> bool:
        li = self.index(name)
        return li is not None and not self.top.begin_shapes_rec(li).at_end()

    def raw(self, name: str) -> kdb.Region:
        li = self.index(name)
        return kdb.Region() if li is None else kdb.Region(self.top.begin_shapes_rec(li))

    def region(self, name: str) -> kdb.Region:
        return self.raw(name).merged()

    def texts(self, name: str) -> list[kdb.Text]:
        li = self.index(name)
        return [] if li is None else list(kdb.Texts(self.top.begin_shapes_rec(li)).each())

    def column(self, y0: int | None = None, y1: int | None = None) -> kdb.Region:
        """The strip between the side edges, x 0..W, from Y0 to Y1. None takes the layout's own extent."""
        b = self.top.bbox()
        y0 = b.bottom if y0 is None else y0
        y1 = b.top if y1 is None else y1
        return kdb.Region() if y1 <= y0 else kdb.Region(kdb.Box(0, y0, self.W, y1))

    # numbers -----------------------------------------------------------------------------------
    def nm(self, key: str) -> int:
        return self.r.nm(key)

    def um(self, v: int) -> str:
        return f"{v * self.r.dbu:.3f}"

    def span(self, b: kdb.Box) -> str:
        return f"x {self.um(b.left)}..{self.um(b.right)}, y {self.um(b.bottom)}..{self.um(b.top)} um"

    def want(self, x0: int, y0: int, x1: int, y1: int, keys: str) -> kdb.Box:
        """The box a rule table's values ask for. Values out of order would give a box the check cannot
        judge against, so they stop the check instead of turning the box over."""
        if x1 <= x0 or y1 <= y0:
            raise CannotCheck(f"rules: {keys} give an empty box x {self.um(x0)}..{self.um(x1)}, "
                              f"y {self.um(y0)}..{self.um(y1)} um")
        return kdb.Box(x0, y0, x1, y1)


def _uncovered(c: _Cell, have: kdb.Region, want: kdb.Box | kdb.Region) -> str | None:
    """The bounding box of what HAVE leaves of WANT, or None when it covers all of it."""
    miss = kdb.Region(want) - have if isinstance(want, kdb.Box) else want - have
    return None if miss.is_empty() else c.span(miss.bbox())


# ---------------------------------------------------------------------------------------------- items
def _outline(c: _Cell, out: list[str]) -> None:
    H, site = c.nm("row_height"), c.nm("site_width")
    pr = c.raw("prboundary")
    b = pr.bbox()
    if pr.count() != 1 or not pr.is_box():
        out.append(f"outline: prboundary is {pr.count()} shapes over {c.span(b)}, not one box")
    if b.left != 0 or b.bottom != 0:
        out.append(f"outline: lower-left corner at ({c.um(b.left)}, {c.um(b.bottom)}) um, not (0, 0)")
    if b.height() != H:
        out.append(f"outline: height {c.um(b.height())} um, row_height is {c.um(H)} um")
    if b.width() <= 0 or b.width() % site:
        out.append(f"outline: width {c.um(b.width())} um is not a whole number of site_width "
                   f"{c.um(site)} um")


def _rails(c: _Cell, out: list[str]) -> None:
    W, H = c.W, c.nm("row_height")
    metal = c.r.choice("rail_layer")
    m = c.region(metal)
    li = c.region("li1")
    hw, hl = c.nm("rail_width") // 2, c.nm("rail_li1_width") // 2
    labels = c.texts(f"{metal}_pin")
    pins = c.raw(f"{metal}_pin")
    for net, y in (("VGND", 0), ("VPWR", H)):
        band = c.want(0, y - hw, W, y + hw, "rail_width")
        miss = _uncovered(c, m, band)
        if miss:
            out.append(f"rail: {net} {metal} does not cover x 0.000..{c.um(W)}, y {c.um(y - hw)}.."
                       f"{c.um(y + hw)} um (rail_width {c.um(2 * hw)} um), missing {miss}")
        miss = _uncovered(c, li, c.want(0, y - hl, W, y + hl, "rail_li1_width"))
        if miss:
            out.append(f"rail: {net} li1 does not cover x 0.000..{c.um(W)}, y {c.um(y - hl)}.."
                       f"{c.um(y + hl)} um (rail_li1_width {c.um(2 * hl)} um), missing {miss}")
        on = [t for t in labels if t.string == net and band.contains(kdb.Point(t.x, t.y))
              and not pins.interacting(kdb.Region(kdb.Box(t.x, t.y, t.x + 1, t.y + 1))).is_empty()]
        if not on:
            out.append(f"rail: no {metal} pin text {net} on a {metal} pin shape in the rail's band "
                       f"y {c.um(y - hw)}..{c.um(y + hw)} um")


def _well_band(c: _Cell, out: list[str], layer: str, bottom_key: str, top_key: str) -> kdb.Region:
    """Judge that LAYER covers the row from BOTTOM_KEY to TOP_KEY and well_side_overhang past both sides."""
    side = c.nm("well_side_overhang")
    keys = f"well_side_overhang, {bottom_key}, {top_key}"
    have = c.region(layer)
    want = c.want(-side, c.nm(bottom_key), c.W + side, c.nm(top_key), keys)
    miss = _uncovered(c, have, want)
    if miss:
        out.append(f"{layer}: does not cover {c.span(want)} ({keys}), missing {miss}")
    return have


def _island(c: _Cell) -> kdb.Box | None:
    """The bounding box of a frontend's n-well below nwell_bottom in the column, or None for another kind or
    a frontend without it. The frontend island item judges its shape."""
    if c.kind != "frontend":
        return None
    below = c.region("nwell") & c.column(None, c.nm("nwell_bottom"))
    return None if below.is_empty() else below.bbox()


def _nwell(c: _Cell, out: list[str]) -> None:
    nw = _well_band(c, out, "nwell", "nwell_bottom", "nwell_top")

    # allow more n-well above nwell_top, and none below nwell_bottom but a frontend's island
    nb = c.nm("nwell_bottom")
    below = nw & c.column(None, nb)
    if c.kind != "frontend" and not below.is_empty():
        out.append(f"nwell: n-well below nwell_bottom {c.um(nb)} um inside the cell at "
                   f"{c.span(below.bbox())}")


def _hvi(c: _Cell, out: list[str]) -> None:
    hvi = _well_band(c, out, "hvi", "hvi_bottom", "hvi_top")
    miss = _uncovered(c, hvi, c.region("nwell"))
    if miss:
        out.append(f"hvi: does not cover every n-well shape, missing {miss}")

    # judge difftap.22 on the cell alone, since a tap strip at a block's outer rail has no flipped row beyond it
    enc = c.nm("hvi_enc_difftap")
    for layer in ("diff", "tap"):
        shapes = c.region(layer)
        outside = shapes - hvi
        if not outside.is_empty():
            out.append(f"hvi: {layer} outside hvi at {c.span(outside.bbox())}")
            continue
        pairs = hvi.enclosing_check(shapes, enc, metrics=kdb.Metrics.Euclidian, shielded=False,
                                    zero_distance_mode=kdb.ZeroDistanceMode.IncludeZeroDistanceWhenTouching)
        for pair in pairs.each():
            out.append(f"hvi: encloses {layer} by {c.um(round(pair.distance()))} um along its edge at "
                       f"{c.span(pair.second.bbox())}, under hvi_enc_difftap {c.um(enc)} um")


def _hvntm(c: _Cell, out: list[str]) -> None:
    W = c.W
    hb, ht = c.nm("hvntm_bottom"), c.nm("hvntm_top")
    band = c.want(0, hb, W, ht, "hvntm_bottom, hvntm_top")
    tm = c.region("hvntm")

    # leave out the x span of a frontend's island, over which P1 stands
    want, where = kdb.Region(band), ""
    island = _island(c)
    if island is not None:
        want -= kdb.Region(kdb.Box(island.left, hb, island.right, ht))
        where = f" but the island's x {c.um(island.left)}..{c.um(island.right)} um"
    miss = _uncovered(c, tm, want)
    if miss:
        out.append(f"hvntm: does not cover {c.span(band)}{where} (hvntm_bottom, hvntm_top), missing {miss}")
    extra = (tm & c.column()) - kdb.Region(band)
    if not extra.is_empty():
        out.append(f"hvntm: hvntm outside the band y {c.um(hb)}..{c.um(ht)} um inside the cell at "
                   f"{c.span(extra.bbox())}")
    ndiff = c.region("diff") & c.region("nsdm")
    outside = ndiff - kdb.Region(band)
    if not outside.is_empty():
        out.append(f"hvntm: n-diffusion outside the band y {c.um(hb)}..{c.um(ht)} um at "
                   f"{c.span(outside.bbox())}")


def _implant_bands(c: _Cell) -> dict[str, list[tuple[kdb.Box, str]]]:
    """The psdm and nsdm bands of the cell's kind, each with the keys that place it. Tap and frontend cells
    draw tap strips to their side edges, so their edge bands reach past them."""
    e = 0 if c.kind in TAPLESS else c.nm("tap_implant_overhang")
    rows = (("psdm", -e, "edge_psdm_bottom", "edge_psdm_top"),
            ("nsdm", 0, "edge_psdm_top", "implant_split"),
            ("psdm", 0, "implant_split", "edge_nsdm_bottom"),
            ("nsdm", -e, "edge_nsdm_bottom", "edge_nsdm_top"))
    bands: dict[str, list[tuple[kdb.Box, str]]] = {"psdm": [], "nsdm": []}
    for layer, x0, bottom, top in rows:
        keys = f"{bottom}..{top}" + (", tap_implant_overhang" if x0 else "")
        bands[layer].append((c.want(x0, c.nm(bottom), c.W - x0, c.nm(top), keys), keys))
    return bands


def _implants(c: _Cell, out: list[str]) -> None:
    # put psdm for nsdm over a frontend's island, from its bottom up to implant_split
    island = _island(c)
    pocket = None
    if island is not None and island.bottom < c.nm("implant_split"):
        pocket = kdb.Box(island.left, island.bottom, island.right, c.nm("implant_split"))
    for layer, bands in _implant_bands(c).items():
        want = kdb.Region()
        for box, _ in bands:
            want.insert(box)
        spans = " and ".join(f"{c.span(box)} ({keys})" for box, keys in bands)
        if pocket is not None:
            want = want + kdb.Region(pocket) if layer == "psdm" else want - kdb.Region(pocket)
            spans += f", {'with' if layer == 'psdm' else 'less'} the island's {c.span(pocket)}"
        diff = c.region(layer) ^ want.merged()
        if not diff.is_empty():
            out.append(f"implant: {c.kind} cell {layer} is not exactly {spans}, differs over "
                       f"{c.span(diff.bbox())}")


def _taps(c: _Cell, out: list[str]) -> None:
    tap = c.region("tap")
    if c.kind in TAPLESS:
        if not tap.is_empty():
            out.append(f"taps: a {c.kind} cell carries tap shapes at {c.span(tap.bbox())}, tap_1 holds the taps")
        for port, layer in (("VPB", "nwell_pin"), ("VNB", "pwell_pin")):
            a, b = c.r.layer(layer)
            if not any(t.string == port for t in c.texts(layer)):
                out.append(f"taps: no {port} port text on {layer} {a}/{b}, which a {c.kind} cell carries")
        return

    # match each strip of a tap or frontend cell exactly, with its implant and a licon
    W = c.W
    shapes = list(tap.each())
    licon = c.region("licon1")
    strips = (("p-tap", c.want(0, c.nm("ptap_bottom"), W, c.nm("ptap_top"), "ptap_bottom, ptap_top"),
               "ptap_bottom, ptap_top", "psdm"),
              ("n-tap", c.want(0, c.nm("ntap_bottom"), W, c.nm("ntap_top"), "ntap_bottom, ntap_top"),
               "ntap_bottom, ntap_top", "nsdm"))
    for label, box, keys, implant in strips:
        near = [p for p in shapes if p.bbox().touches(box)]
        if not any(p.is_box() and p.bbox() == box for p in near):
            drawn = ", ".join(c.span(p.bbox()) for p in near) or "no tap"
            out.append(f"taps: the {label} strip is not {c.span(box)} (x 0..W, {keys}), drawn {drawn}")
            continue
        miss = _uncovered(c, c.region(implant), box)
        if miss:
            out.append(f"taps: the {label} strip {c.span(box)} is not under {implant}, missing {miss}")
        if licon.inside(kdb.Region(box)).is_empty():
            out.append(f"taps: the {label} strip {c.span(box)} holds no licon1")

    # refuse any third tap shape
    for p in shapes:
        if not any(p.bbox().touches(box) for _, box, _, _ in strips):
            out.append(f"taps: tap shape {c.span(p.bbox())} is neither tap strip, "
                       f"a {c.kind} cell has exactly two")

    # refuse body port texts
    for li in c.ly.layer_indexes():
        for t in kdb.Texts(c.top.begin_shapes_rec(li)).each():
            if t.string in BODY_PORTS:
                info = c.ly.get_info(li)
                out.append(f"taps: a {c.kind} cell carries {t.string} text on {info.layer}/{info.datatype} "
                           f"at ({c.um(t.x)}, {c.um(t.y)}) um")


def _diffusion(c: _Cell, out: list[str]) -> None:
    W = c.W
    floor, ceiling, inset = c.nm("ndiff_floor"), c.nm("pdiff_ceiling"), c.nm("diff_side_inset")
    diff = c.region("diff")
    if c.kind == "fill" and not diff.is_empty():
        out.append(f"diffusion: a fill cell carries diffusion at {c.span(diff.bbox())}, it holds no device")
        return
    for p in (diff & c.region("nsdm")).each():
        b = p.bbox()
        if b.bottom < floor:
            out.append(f"diffusion: n-diffusion {c.span(b)} starts at y {c.um(b.bottom)} um, "
                       f"under ndiff_floor {c.um(floor)} um")
    for p in (diff & c.region("psdm")).each():
        b = p.bbox()
        if b.top > ceiling:
            out.append(f"diffusion: p-diffusion {c.span(b)} ends at y {c.um(b.top)} um, "
                       f"over pdiff_ceiling {c.um(ceiling)} um")
    for p in diff.each():
        b = p.bbox()
        for side, gap in (("left", b.left), ("right", W - b.right)):
            if gap < inset:
                out.append(f"diffusion: diffusion {c.span(b)} lies {c.um(gap)} um from the {side} edge, "
                           f"diff_side_inset is {c.um(inset)} um")


def _frontend_island(c: _Cell, out: list[str]) -> None:
    """A frontend's P1 stands in one n-well island that hangs from the n-well band. Its bottom keeps nwell.8
    to the island of a frontend mirrored about VGND, and its sides keep difftap.9 to a neighbour's
    n-diffusion and nwell.8 to a neighbouring frontend's island."""
    if c.kind != "frontend":
        return
    W, nb = c.W, c.nm("nwell_bottom")
    below = c.region("nwell") & c.column(None, nb)
    if below.is_empty():
        out.append(f"frontend island: no n-well below nwell_bottom {c.um(nb)} um, P1 stands in an island")
        return
    island = below.bbox()
    if below.count() != 1 or not below.is_box():
        out.append(f"frontend island: n-well below nwell_bottom is {below.count()} shapes over "
                   f"{c.span(island)}, not one box")
    if island.top != nb:
        out.append(f"frontend island: {c.span(island)} ends at y {c.um(island.top)} um, not at nwell_bottom "
                   f"{c.um(nb)} um, so it does not hang from the n-well band")

    # keep nwell.8 across VGND to a mirrored frontend
    if island.bottom < c.nm("island_bottom"):
        out.append(f"frontend island: {c.span(island)} starts at y {c.um(island.bottom)} um, under "
                   f"island_bottom {c.um(c.nm('island_bottom'))} um")

    # keep difftap.9 to a neighbour and nwell.8 to a neighbouring frontend, flipped or not
    inset, space = c.nm("island_side_inset"), c.nm("island_space")
    for side, gap in (("left", island.left), ("right", W - island.right)):
        if gap < inset:
            out.append(f"frontend island: {c.span(island)} lies {c.um(gap)} um from the {side} edge, "
                       f"island_side_inset is {c.um(inset)} um")
        if 2 * gap < space:
            out.append(f"frontend island: {c.span(island)} lies {c.um(gap)} um from the {side} edge, under half "
                       f"of island_space {c.um(space)} um, for a flipped frontend beside it")
    if W - island.width() < space:
        out.append(f"frontend island: cell width {c.um(W)} um is under the island's width "
                   f"{c.um(island.width())} um plus island_space {c.um(space)} um")

    # keep P1's p-diffusion under psdm and out of hvntm
    p1 = c.region("diff").inside(kdb.Region(kdb.Box(island.left, c.top.bbox().bottom, island.right,
                                                    c.top.bbox().top)))
    if p1.is_empty():
        out.append(f"frontend island: no diffusion within the island's x {c.um(island.left)}.."
                   f"{c.um(island.right)} um, where P1 stands")
    tm = p1 & c.region("hvntm")
    if not tm.is_empty():
        out.append(f"frontend island: hvntm over P1's p-diffusion at {c.span(tm.bbox())}")
    bare = p1 - c.region("psdm")
    if not bare.is_empty():
        out.append(f"frontend island: P1's p-diffusion is not under psdm at {c.span(bare.bbox())}")


def _tracks(lo: int, hi: int, pitch: int, offset: int) -> list[int]:
    k = -(-(lo - offset) // pitch)
    return [offset + i * pitch for i in range(k, (hi - offset) // pitch + 1)]


def _landing(c: _Cell, x: int, y: int) -> kdb.Box:
    """The mcon_size mcon centred on the crossing (X, Y), as reach_track centres it on a track."""
    size = c.nm("mcon_size")
    x0, y0 = x - size // 2, y - size // 2
    return kdb.Box(x0, y0, x0 + size, y0 + size)


def _nearest_landing(c: _Cell, pin: kdb.Polygon) -> tuple[int, int, kdb.Box] | None:
    """The crossing whose landing PIN covers most, with the part of the landing that it leaves uncovered,
    or None when PIN covers a whole landing. Ties go to the crossing nearest the pin's centre."""
    b = pin.bbox()
    hp, vp = c.nm("m1_pitch"), c.nm("vtrack_pitch")
    one = kdb.Region(pin)
    best = None

    # search one pitch past the pin, so that a nearest crossing always exists
    for x in _tracks(b.left - vp, b.right + vp, vp, c.nm("vtrack_offset")):
        for y in _tracks(b.bottom - hp, b.top + hp, hp, c.nm("m1_offset")):
            miss = kdb.Region(_landing(c, x, y)) - one
            if miss.is_empty():
                return None
            rank = (miss.area(), abs(2 * x - b.left - b.right) + abs(2 * y - b.bottom - b.top))
            if best is None or rank < best[0]:
                best = (rank, x, y, miss.bbox())
    return best[1:]


def _fill_ports(c: _Cell, out: list[str]) -> None:
    """Refuse any text but the rails and the body ports, and any pin_layer shape, in a fill cell."""
    for li in c.ly.layer_indexes():
        for t in kdb.Texts(c.top.begin_shapes_rec(li)).each():
            if t.string not in RAILS + BODY_PORTS:
                info = c.ly.get_info(li)
                out.append(f"pin: a fill cell carries {t.string} text on {info.layer}/{info.datatype} at "
                           f"({c.um(t.x)}, {c.um(t.y)}) um, its only ports are {', '.join(RAILS + BODY_PORTS)}")
    layer = f"{c.r.choice('pin_layer')}_pin"
    shapes = c.region(layer)
    if not shapes.is_empty():
        out.append(f"pin: a fill cell carries {layer} shapes at {c.span(shapes.bbox())}, it has no signal pin")


def _pins(c: _Cell, out: list[str]) -> None:
    if c.kind == "fill":
        _fill_ports(c, out)
        return
    layer = f"{c.r.choice('pin_layer')}_pin"
    pins = list(c.region(layer).each())
    texts = c.texts(layer)
    for t in texts:
        if not any(p.inside(kdb.Point(t.x, t.y)) for p in pins):
            out.append(f"pin: text {t.string} at ({c.um(t.x)}, {c.um(t.y)}) um lies on no {layer} shape")
    hp, ho = c.nm("m1_pitch"), c.nm("m1_offset")
    vp, vo = c.nm("vtrack_pitch"), c.nm("vtrack_offset")
    size = c.nm("mcon_size")

    # judge each merged pin, since a landing may straddle two of its boxes
    for p in pins:
        b = p.bbox()
        names = sorted({t.string for t in texts if p.inside(kdb.Point(t.x, t.y))})
        if not names:
            out.append(f"pin: {layer} shape {c.span(b)} has no text")
        who = "/".join(names) or "unnamed"
        near = _nearest_landing(c, p)
        if near is not None:
            x, y, gap = near
            out.append(f"pin: {who} {c.span(b)} holds no mcon_size {c.um(size)} um mcon where a met1 track "
                       f"(y = m1_offset {c.um(ho)} + k x m1_pitch {c.um(hp)} um) crosses a vertical track "
                       f"(x = vtrack_offset {c.um(vo)} + k x vtrack_pitch {c.um(vp)} um), the nearest "
                       f"landing at ({c.um(x)}, {c.um(y)}) um lies off the pin over {c.span(gap)}")


def _strip(c: _Cell, out: list[str], net: str, x_key: str, layer_key: str, required: bool, who: str) -> None:
    """NET's full-height strip on the layer LAYER_KEY names, centred on X_KEY, which a cell that WHO names
    must carry when REQUIRED and any other cell may."""
    layer = c.r.choice(layer_key)
    for name in ("li1", "li1_label", "li1_pin", "met1", "met1_label", "met1_pin"):
        if name.split("_")[0] == layer:
            continue
        for t in c.texts(name):
            if t.string == net:
                out.append(f"{net}: text on {name} at ({c.um(t.x)}, {c.um(t.y)}) um, {net} enters on {layer} only")
    labels = [t for t in c.texts(f"{layer}_pin") if t.string == net]
    if not labels:
        if required:
            a, b = c.r.layer(f"{layer}_pin")
            out.append(f"{net}: {who} carries no {net} pin text on {layer}_pin {a}/{b}")
        return
    W, H = c.W, c.nm("row_height")
    metal = c.region(layer)
    strips = []
    for t in labels:
        hit = [p for p in metal.each() if p.inside(kdb.Point(t.x, t.y))]
        if not hit:
            out.append(f"{net}: {layer} pin text at ({c.um(t.x)}, {c.um(t.y)}) um lies on no {layer}")
        strips += [p for p in hit if p not in strips]
    if not strips:
        return
    if len(strips) > 1:
        out.append(f"{net}: texts on {len(strips)} separate {layer} shapes, not one strip")
    strip = strips[0]
    s = strip.bbox()
    if not strip.is_box():
        out.append(f"{net}: {layer} is not one strip but a shape of {strip.num_points()} corners over {c.span(s)}")
    if s.bottom > 0 or s.top < H:
        out.append(f"{net}: {layer} strip {c.span(s)} does not cover the full height 0.000..{c.um(H)} um")

    # keep the strip on the stated track at mid-row, so that stacked cells join by abutment
    pitch, x = c.nm("vtrack_pitch"), c.nm(x_key)
    column = (kdb.Region(strip) & kdb.Region(kdb.Box(s.left, H // 2, s.right, H // 2 + 1))).bbox()
    middle = s if column.empty() else column
    if middle.left + middle.right != 2 * x:
        centre = (middle.left + middle.right) * c.r.dbu / 2
        out.append(f"{net}: {layer} strip {c.span(s)} is centred at x {centre:.4f} um at mid-row, not at "
                   f"{x_key} {c.um(x)} um (vertical track {(x - c.nm('vtrack_offset')) // pitch})")
    others = (metal - kdb.Region(strip)) & kdb.Region(kdb.Box(0, 0, W, H))
    near = others & kdb.Region(kdb.Box(s.left - pitch, 0, s.right + pitch, H))
    if not near.is_empty():
        out.append(f"{net}: other {layer} {c.span(near.bbox())} within one track (vtrack_pitch "
                   f"{c.um(pitch)} um) of the strip x {c.um(s.left)}..{c.um(s.right)} um")
    hw = c.nm("rail_width") // 2
    vias = c.region("via") & kdb.Region(strip)
    reached = c.region(c.r.choice("rail_layer")).interacting(vias)
    for rail, y in (("VGND", 0), ("VPWR", H)):
        band = kdb.Region(kdb.Box(0, y - hw, W, y + hw))
        spread = (kdb.Region(strip) & band) - kdb.Region(kdb.Box(column.left, y - hw, column.right, y + hw))
        if not column.empty() and not spread.is_empty():
            out.append(f"{net}: {layer} {c.span(spread.bbox())} spreads from the strip along the {rail} rail "
                       f"band y {c.um(y - hw)}..{c.um(y + hw)} um and lies on the rail")
        on = vias.interacting(band)
        if not on.is_empty():
            out.append(f"{net}: via from the strip in the {rail} rail band y {c.um(y - hw)}.."
                       f"{c.um(y + hw)} um at {c.span(on.bbox())} merges {net} onto a rail")
        touch = reached.interacting(band)
        if not touch.is_empty():
            out.append(f"{net}: met1 reached from the strip touches the {rail} rail band "
                       f"y {c.um(y - hw)}..{c.um(y + hw)} um at {c.span(touch.bbox())} "
                       f"and merges {net} onto a rail")


def _v_sensor(c: _Cell, out: list[str]) -> None:
    _strip(c, out, V_SENSOR, "v_sensor_x", "v_sensor_layer", c.kind == "frontend", "a frontend")


def _lvpwr(c: _Cell, out: list[str]) -> None:
    _strip(c, out, LVPWR, "lvpwr_x", "lvpwr_layer", LVPWR in c.ports, "a cell with an LVPWR port")


ITEMS = (_outline, _rails, _nwell, _hvi, _hvntm, _implants, _taps, _diffusion, _frontend_island, _pins, _v_sensor,
         _lvpwr)


def _needed(r: Rules, kind: str) -> tuple[str, ...]:
    rail = r.choice("rail_layer")
    base = ("prboundary", rail, f"{rail}_pin", "li1", "nwell", "hvi", "hvntm", "nsdm", "psdm")
    return base + {"logic": ("diff",), "fill": (), "tap": ("tap", "licon1"),
                   "frontend": ("tap", "licon1", "diff"), "ring": ("diff",)}[kind]


# ---------------------------------------------------------------------------------------------- API
def check_file(r: Rules, gds_path: str | Path) -> tuple[str, list[str]]:
    """The cell's name and its failures, each reading '<item>: <what, with um values>'. No failure is a pass.
    The name is the top cell's, or the file's stem when the file cannot be read."""
    path = Path(gds_path)
    try:
        c = _Cell(r, path)
    except CannotCheck as e:
        return path.stem or str(path), [str(e)]
    missing = [n for n in _needed(r, c.kind) if not c.has(n)]
    if missing:
        return c.name, [f"layers: missing layer {n} {'/'.join(map(str, r.layer(n)))}, "
                        "which the check needs" for n in missing]
    out: list[str] = []
    try:
        for item in ITEMS:
            item(c, out)
    except CannotCheck as e:
        out.append(str(e))
    return c.name, out


def check_cell(r: Rules, gds_path: str | Path) -> list[str]:
    """The failures of one cell GDS against the rule table R. An empty list is a pass."""
    return check_file(r, gds_path)[1]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m edgetherm_hvgen.checks.template",
                                 description="Row template check of edgetherm_hv cells.")
    ap.add_argument("--rules", default=None, help="rule table (default rules/sky130_hv.toml)")
    ap.add_argument("gds", nargs="+", help="built cell GDS, one top cell each")
    args = ap.parse_args(argv)
    failed = 0
    try:
        r = load(args.rules)
    except RuleError as e:
        for g in args.gds:
            print(f"FAIL {Path(g).stem or g}: rules: {e}")
        print(f"template-check: {len(args.gds)} cells, {len(args.gds)} failed")
        return 1
    for g in args.gds:
        # fail a check that cannot run
        try:
            name, fails = check_file(r, g)
        except Exception as e:
            name, fails = Path(g).stem or g, [f"check: could not run: {type(e).__name__}: {e}"]
        if fails:
            failed += 1
            for f in fails:
                print(f"FAIL {name}: {f}")
        else:
            print(f"PASS {name}")
    print(f"template-check: {len(args.gds)} cells, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
