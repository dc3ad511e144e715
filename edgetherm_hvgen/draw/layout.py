"""One cell's klayout.db layout, drawn in database units (1 nm) with layers named as the rule table names them."""
from __future__ import annotations

import klayout.db as kdb

from ..rules import Rules


class CellLayout:
    def __init__(self, rules: Rules, name: str, sites: int):
        self.r = rules
        self.name = name
        self.sites = sites
        self.width = sites * rules.nm("site_width")
        self.height = rules.nm("row_height")
        self.ly = kdb.Layout()
        self.ly.dbu = rules.dbu
        self.top = self.ly.create_cell(name)
        self._idx: dict[str, int] = {}
        self.grid = round(rules.grid / rules.dbu)

    def li(self, name: str) -> int:
        if name not in self._idx:
            a, b = self.r.layer(name)
            self._idx[name] = self.ly.layer(a, b)
        return self._idx[name]

    def box(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> kdb.Box:
        g = self.grid
        for v in (x0, y0, x1, y1):
            if v % g:
                raise ValueError(f"{self.name}: {layer} edge {v} nm is off the {g} nm grid")
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty {layer} box {(x0, y0, x1, y1)}")
        b = kdb.Box(x0, y0, x1, y1)
        self.top.shapes(self.li(layer)).insert(b)
        return b

    def text(self, layer: str, s: str, x: int, y: int) -> None:
        self.top.shapes(self.li(layer)).insert(kdb.Text(s, kdb.Trans(x, y)))

    def pin(self, metal: str, net: str, x0: int, y0: int, x1: int, y1: int) -> None:
        """A port: the pin shape on METAL_pin and its name on METAL_pin and METAL_label."""
        self.box(f"{metal}_pin", x0, y0, x1, y1)
        cx, cy = (x0 + x1) // 2, (y0 + y1) // 2
        self.text(f"{metal}_pin", net, cx, cy)
        self.text(f"{metal}_label", net, cx, cy)

    def region(self, layer: str) -> kdb.Region:
        return kdb.Region(self.top.begin_shapes_rec(self.li(layer))).merged()

    def write(self, path: str) -> None:
        opt = kdb.SaveLayoutOptions()
        opt.format = "GDS2"
        self.ly.write(path, opt)
