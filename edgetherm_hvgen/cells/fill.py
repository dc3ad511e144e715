"""Filler cell."""
from __future__ import annotations

from .. import full_name
from ..draw.layout import CellLayout
from ..draw.template import draw_template
from ..rules import Rules
from . import Circuit

# fill_1 carries the row's rails, implant bands (hvntm among them), n-well and hvi across a gap, so that
# the wells of its neighbours run on without a notch. With the n-well and hvi 0.33 um past every side edge,
# an empty gap of 2 to 5 sites leaves the neighbours' wells 0.30 to 1.74 um apart, under nwell.8 (2.0 um),
# and a gap of one site leaves their hvntm bands 0.48 um apart, under hvntm.2 (0.7 um). It has no devices and no taps, so it keeps VPB on its n-well and VNB on its substrate as the
# logic cells do, and as the kit's fillers do, in the kit's port order. A design ties them to VPWR and
# VGND as it ties a logic cell's, and tap_1 holds the wells at those supplies.
CIRCUITS = {"fill_1": Circuit(cell="fill_1", ports=("VGND", "VNB", "VPB", "VPWR"), devices=(), kind="fill")}


def draw(r: Rules, cell: str) -> CellLayout:
    c = CellLayout(r, full_name(cell), 1)
    draw_template(c, "fill")
    return c
