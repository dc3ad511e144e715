"""The project's own template check (architecture R1, R3, section 5).

    python3 -m edgetherm_hvgen.checks.template [--rules FILE] GDS [GDS ...]

Reads each built cell GDS (one top cell, named edgetherm_hv__<cell>), finds the cell's kind ("logic" or
"tap") in edgetherm_hvgen.cells.registry() and judges the drawing against the rule table's [template]
values. Every length is read from the table (rules/sky130_hv.toml); the check types in none.

| item     | holds when                                                                               |
|----------|------------------------------------------------------------------------------------------|
| outline  | prboundary is one box from (0, 0), height row_height, width a whole number of site_width  |
| rail     | rail_layer (met1) covers x 0..W, y +-rail_width/2 about 0 (VGND) and row_height (VPWR);    |
|          | li1 under it, +-rail_li1_width/2; a met1 pin text VGND / VPWR on each                      |
| nwell    | covers x 0..W, y nwell_bottom..nwell_top; none below nwell_bottom or above nwell_top      |
|          | between the side edges                                                                   |
| hvi      | covers x 0..W, y hvi_bottom..hvi_top, the outline and every n-well shape                 |
| hvntm    | covers x 0..W, y hvntm_bottom..hvntm_top, none outside it between the side edges; every   |
|          | n-diffusion (diff under nsdm) lies within the band                                       |
| implant  | logic: nsdm is x 0..W, y 0..implant_split, psdm implant_split..row_height, exactly;      |
|          | tap: psdm 0..ptap_psdm_top, nsdm ..implant_split, psdm ..ntap_nsdm_bottom, nsdm ..row_height |
| keepout  | n-diffusion ndiff_edge_keepout, p-diffusion pdiff_edge_keepout from both side edges      |
| taps     | logic: no tap shapes, VPB on nwell_pin and VNB on pwell_pin; tap: taps, no VPB or VNB     |
| pin      | every pin_layer (li1) pin shape has its text and is crossed by a met1 track              |
|          | (y = m1_offset + k m1_pitch) and a vertical track (x = vtrack_offset + k vtrack_pitch);  |
|          | a track centre line on the shape's edge counts                                           |
| V_SENSOR | with a met2 pin text V_SENSOR: its met2 is one box over the full row height; no other    |
|          | met2 inside the cell closer than vtrack_pitch to it; no via from it lands in a rail's y   |
|          | band and no met1 it reaches touches one. Always: no V_SENSOR text on li1 or met1.        |

A check that cannot run fails: a missing or unreadable GDS, none or two top cells, a cell outside the
registry, a missing or garbled rule table (RuleError), a layer the check needs with no shapes.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from ..cells import registry
from ..rules import RuleError, Rules, load

V_SENSOR = "V_SENSOR"
BODY_PORTS = ("VPB", "VNB")


class CannotCheck(Exception):
    """The input cannot be judged; the cell fails with this reason."""


class _Cell:
    """One read cell: its top cell, kind, outline and the rule table's lengths in database units."""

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
            raise CannotCheck(f"gds: {len(tops)} top cells ({', '.join(c.name for c in tops) or 'none'}); "
                              "a cell GDS holds exactly one")
        self.top = tops[0]
        self.name = self.top.name
        prefix = f"{r.data['meta']['library']}__"
        short = self.name[len(prefix):] if self.name.startswith(prefix) else None
        reg = registry()
        if short not in reg:
            raise CannotCheck(f"cell: {self.name} is not {prefix}<cell> for a cell of the registry")
        self.kind = reg[short][0].kind
        if self.kind not in ("logic", "tap"):
            raise CannotCheck(f"cell: registry kind {self.kind!r} is neither logic nor tap")
        self.W = max(0, self.raw("prboundary").bbox().width())   # cell width from the outline, nm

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

    def column(self) -> kdb.Region:
        """Everything between the side edges x 0..W, at any y: 'inside the cell' for the bands."""
        b = self.top.bbox()
        return kdb.Region(kdb.Box(0, b.bottom, self.W, b.top))

    # numbers -----------------------------------------------------------------------------------
    def nm(self, key: str) -> int:
        return self.r.nm(key)

    def um(self, v: int) -> str:
        return f"{v * self.r.dbu:.3f}"

    def span(self, b: kdb.Box) -> str:
        return f"x {self.um(b.left)}..{self.um(b.right)}, y {self.um(b.bottom)}..{self.um(b.top)} um"


def _uncovered(c: _Cell, have: kdb.Region, want: kdb.Box | kdb.Region) -> str | None:
    """None when HAVE covers WANT; else the bounding box of what is missing."""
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
        band = kdb.Box(0, y - hw, W, y + hw)
        miss = _uncovered(c, m, band)
        if miss:
            out.append(f"rail: {net} {metal} does not cover x 0.000..{c.um(W)}, y {c.um(y - hw)}.."
                       f"{c.um(y + hw)} um (rail_width {c.um(2 * hw)} um); missing {miss}")
        miss = _uncovered(c, li, kdb.Box(0, y - hl, W, y + hl))
        if miss:
            out.append(f"rail: {net} li1 does not cover x 0.000..{c.um(W)}, y {c.um(y - hl)}.."
                       f"{c.um(y + hl)} um (rail_li1_width {c.um(2 * hl)} um); missing {miss}")
        on = [t for t in labels if t.string == net and band.contains(kdb.Point(t.x, t.y))
              and not pins.interacting(kdb.Region(kdb.Box(t.x, t.y, t.x + 1, t.y + 1))).is_empty()]
        if not on:
            out.append(f"rail: no {metal} pin text {net} on a {metal} pin shape in the rail's band "
                       f"y {c.um(y - hw)}..{c.um(y + hw)} um")


def _nwell(c: _Cell, out: list[str]) -> None:
    W = c.W
    nb, nt = c.nm("nwell_bottom"), c.nm("nwell_top")
    nw = c.region("nwell")
    miss = _uncovered(c, nw, kdb.Box(0, nb, W, nt))
    if miss:
        out.append(f"nwell: does not cover x 0.000..{c.um(W)}, y {c.um(nb)}..{c.um(nt)} um "
                   f"(nwell_bottom, nwell_top); missing {miss}")
    column = nw & c.column()
    below = column & kdb.Region(kdb.Box(0, c.top.bbox().bottom, W, nb))
    above = column & kdb.Region(kdb.Box(0, nt, W, c.top.bbox().top))
    if not below.is_empty():
        out.append(f"nwell: n-well below nwell_bottom {c.um(nb)} um inside the cell: {c.span(below.bbox())}")
    if not above.is_empty():
        out.append(f"nwell: n-well above nwell_top {c.um(nt)} um inside the cell: {c.span(above.bbox())}")


def _hvi(c: _Cell, out: list[str]) -> None:
    W, H = c.W, c.nm("row_height")
    hb, ht = c.nm("hvi_bottom"), c.nm("hvi_top")
    hvi = c.region("hvi")
    miss = _uncovered(c, hvi, kdb.Box(0, hb, W, ht))
    if miss:
        out.append(f"hvi: does not cover x 0.000..{c.um(W)}, y {c.um(hb)}..{c.um(ht)} um "
                   f"(hvi_bottom, hvi_top); missing {miss}")
    miss = _uncovered(c, hvi, kdb.Box(0, 0, W, H))
    if miss:
        out.append(f"hvi: does not cover the outline x 0.000..{c.um(W)}, y 0.000..{c.um(H)} um; missing {miss}")
    miss = _uncovered(c, hvi, c.region("nwell"))
    if miss:
        out.append(f"hvi: does not cover every n-well shape (a HV well lies inside hvi); missing {miss}")


def _hvntm(c: _Cell, out: list[str]) -> None:
    W = c.W
    hb, ht = c.nm("hvntm_bottom"), c.nm("hvntm_top")
    band = kdb.Box(0, hb, W, ht)
    tm = c.region("hvntm")
    miss = _uncovered(c, tm, band)
    if miss:
        out.append(f"hvntm: does not cover x 0.000..{c.um(W)}, y {c.um(hb)}..{c.um(ht)} um "
                   f"(hvntm_bottom, hvntm_top); missing {miss}")
    extra = (tm & c.column()) - kdb.Region(band)
    if not extra.is_empty():
        out.append(f"hvntm: hvntm outside the band y {c.um(hb)}..{c.um(ht)} um inside the cell: "
                   f"{c.span(extra.bbox())}")
    ndiff = c.region("diff") & c.region("nsdm")
    outside = ndiff - kdb.Region(band)
    if not outside.is_empty():
        out.append(f"hvntm: n-diffusion outside the band y {c.um(hb)}..{c.um(ht)} um: {c.span(outside.bbox())}")


def _tap_bands(c: _Cell) -> tuple[list[tuple[int, int]], list[tuple[int, int]]]:
    """The tap cell's implant pattern (draw/template.py draw_tap_implants): psdm and nsdm y spans."""
    s, H = c.nm("implant_split"), c.nm("row_height")
    pt, nb = c.nm("ptap_psdm_top"), c.nm("ntap_nsdm_bottom")
    return [(0, pt), (s, nb)], [(pt, s), (nb, H)]


def _implants(c: _Cell, out: list[str]) -> None:
    W, H, s = c.W, c.nm("row_height"), c.nm("implant_split")
    if c.kind == "logic":
        psdm, nsdm = [(s, H)], [(0, s)]
        how = f"implant_split {c.um(s)} um"
    else:
        psdm, nsdm = _tap_bands(c)
        how = "draw_tap_implants: ptap_psdm_top, implant_split, ntap_nsdm_bottom"
    for layer, spans in (("nsdm", nsdm), ("psdm", psdm)):
        want = kdb.Region()
        for (y0, y1) in spans:
            want.insert(kdb.Box(0, y0, W, y1))
        diff = c.region(layer) ^ want.merged()
        if not diff.is_empty():
            bands = ", ".join(f"{c.um(a)}..{c.um(b)}" for a, b in spans)
            out.append(f"implant: {layer} is not exactly x 0.000..{c.um(W)}, y {bands} um ({how}); "
                       f"differs over {c.span(diff.bbox())}")


def _keepout(c: _Cell, out: list[str]) -> None:
    W = c.W
    diff = c.region("diff")
    for kind, implant, key in (("n", "nsdm", "ndiff_edge_keepout"), ("p", "psdm", "pdiff_edge_keepout")):
        keep = c.nm(key)
        for p in (diff & c.region(implant)).each():
            b = p.bbox()
            for side, gap in (("left", b.left), ("right", W - b.right)):
                if gap < keep:
                    out.append(f"keepout: {kind}-diffusion {c.span(b)} lies {c.um(gap)} um from the {side} "
                               f"edge, {key} is {c.um(keep)} um")


def _taps(c: _Cell, out: list[str]) -> None:
    tap = c.region("tap")
    if c.kind == "logic":
        if not tap.is_empty():
            out.append(f"taps: a logic cell carries tap shapes (separate-tap policy): {c.span(tap.bbox())}")
        for port, layer in (("VPB", "nwell_pin"), ("VNB", "pwell_pin")):
            a, b = c.r.layer(layer)
            if not any(t.string == port for t in c.texts(layer)):
                out.append(f"taps: no {port} port text on {layer} {a}/{b} (separate-tap policy)")
    else:
        if tap.is_empty():
            out.append("taps: a tap cell with no tap shapes")
        for li in c.ly.layer_indexes():
            for t in kdb.Texts(c.top.begin_shapes_rec(li)).each():
                if t.string in BODY_PORTS:
                    info = c.ly.get_info(li)
                    out.append(f"taps: a tap cell carries {t.string} text on {info.layer}/{info.datatype} "
                               f"at ({c.um(t.x)}, {c.um(t.y)}) um")


def _tracks(lo: int, hi: int, pitch: int, offset: int) -> list[int]:
    k = -(-(lo - offset) // pitch)
    return [offset + i * pitch for i in range(k, (hi - offset) // pitch + 1)]


def _pins(c: _Cell, out: list[str]) -> None:
    layer = f"{c.r.choice('pin_layer')}_pin"
    shapes = list(c.raw(layer).each())
    texts = c.texts(layer)
    for t in texts:
        if not any(p.inside(kdb.Point(t.x, t.y)) for p in shapes):
            out.append(f"pin: text {t.string} at ({c.um(t.x)}, {c.um(t.y)}) um lies on no {layer} shape")
    hp, ho = c.nm("m1_pitch"), c.nm("m1_offset")
    vp, vo = c.nm("vtrack_pitch"), c.nm("vtrack_offset")
    for p in shapes:
        b = p.bbox()
        names = sorted({t.string for t in texts if p.inside(kdb.Point(t.x, t.y))})
        if not names:
            out.append(f"pin: {layer} shape {c.span(b)} has no text")
        who = "/".join(names) or "unnamed"
        one = kdb.Region(p)
        h = [y for y in _tracks(b.bottom, b.top, hp, ho)
             if not one.interacting(kdb.Edges([kdb.Edge(b.left, y, b.right, y)])).is_empty()]
        v = [x for x in _tracks(b.left, b.right, vp, vo)
             if not one.interacting(kdb.Edges([kdb.Edge(x, b.bottom, x, b.top)])).is_empty()]
        if not h:
            out.append(f"pin: {who} {c.span(b)} is crossed by no met1 track "
                       f"(y = m1_offset {c.um(ho)} + k x m1_pitch {c.um(hp)} um)")
        if not v:
            out.append(f"pin: {who} {c.span(b)} is crossed by no vertical track "
                       f"(x = vtrack_offset {c.um(vo)} + k x vtrack_pitch {c.um(vp)} um)")


def _v_sensor(c: _Cell, out: list[str]) -> None:
    for layer in ("li1", "li1_label", "li1_pin", "met1", "met1_label", "met1_pin"):
        for t in c.texts(layer):
            if t.string == V_SENSOR:
                out.append(f"V_SENSOR: text on {layer} at ({c.um(t.x)}, {c.um(t.y)}) um; V_SENSOR enters on met2 only")
    labels = [t for t in c.texts("met2_pin") if t.string == V_SENSOR]
    if not labels:
        return
    W, H = c.W, c.nm("row_height")
    met2 = c.region("met2")
    strips = []
    for t in labels:
        hit = [p for p in met2.each() if p.inside(kdb.Point(t.x, t.y))]
        if not hit:
            out.append(f"V_SENSOR: met2 pin text at ({c.um(t.x)}, {c.um(t.y)}) um lies on no met2")
        strips += [p for p in hit if p not in strips]
    if not strips:
        return
    if len(strips) > 1:
        out.append(f"V_SENSOR: texts on {len(strips)} separate met2 shapes, not one strip")
    strip = strips[0]
    s = strip.bbox()
    if not strip.is_box():
        out.append(f"V_SENSOR: met2 is not one strip: a shape of {strip.num_points()} corners over {c.span(s)}")
    if s.bottom > 0 or s.top < H:
        out.append(f"V_SENSOR: met2 strip {c.span(s)} does not cover the full height 0.000..{c.um(H)} um")
    pitch = c.nm("vtrack_pitch")
    others = (met2 - kdb.Region(strip)) & kdb.Region(kdb.Box(0, 0, W, H))
    near = others & kdb.Region(kdb.Box(s.left - pitch, 0, s.right + pitch, H))
    if not near.is_empty():
        out.append(f"V_SENSOR: other met2 {c.span(near.bbox())} within one track (vtrack_pitch "
                   f"{c.um(pitch)} um) of the strip x {c.um(s.left)}..{c.um(s.right)} um")
    hw = c.nm("rail_width") // 2
    vias = c.region("via") & kdb.Region(strip)
    reached = c.region(c.r.choice("rail_layer")).interacting(vias)
    for net, y in (("VGND", 0), ("VPWR", H)):
        band = kdb.Region(kdb.Box(0, y - hw, W, y + hw))
        on = vias.interacting(band)
        if not on.is_empty():
            out.append(f"V_SENSOR: via from the strip in the {net} rail band y {c.um(y - hw)}..{c.um(y + hw)} um "
                       f"at {c.span(on.bbox())}: V_SENSOR merged onto a rail")
        touch = reached.interacting(band)
        if not touch.is_empty():
            out.append(f"V_SENSOR: met1 reached from the strip touches the {net} rail band "
                       f"y {c.um(y - hw)}..{c.um(y + hw)} um at {c.span(touch.bbox())}: V_SENSOR merged onto a rail")


ITEMS = (_outline, _rails, _nwell, _hvi, _hvntm, _implants, _keepout, _taps, _pins, _v_sensor)


def _needed(r: Rules, kind: str) -> tuple[str, ...]:
    rail = r.choice("rail_layer")
    base = ("prboundary", rail, f"{rail}_pin", "li1", "nwell", "hvi", "hvntm", "nsdm", "psdm")
    return base + (("tap",) if kind == "tap" else ())


# ---------------------------------------------------------------------------------------------- API
def check_file(r: Rules, gds_path: str | Path) -> tuple[str, list[str]]:
    """(cell name, failures). Each failure reads '<item>: <what, with um values>'; none means PASS.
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
    for item in ITEMS:
        item(c, out)
    return c.name, out


def check_cell(r: Rules, gds_path: str | Path) -> list[str]:
    """The failures of one cell GDS against the rule table R; an empty list is a pass."""
    return check_file(r, gds_path)[1]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m edgetherm_hvgen.checks.template",
                                 description="The row-template check of edgetherm_hv cells (R1, R3).")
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
        try:
            name, fails = check_file(r, g)
        except Exception as e:  # a check that cannot run fails, never passes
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
