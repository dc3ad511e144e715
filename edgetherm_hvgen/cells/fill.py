"""Filler cell."""
from __future__ import annotations

from .. import full_name
from ..draw.layout import CellLayout
from ..draw.template import draw_template
from ..rules import Rules
from . import Circuit

# fill_1 carries the row's rails, implant bands (hvntm among them), n-well and hvi across a gap, so that
# the wells of its neighbours run on without a notch. A gap of 1 to 4 sites between HV wells breaks nwell.8
# and hvi.2a. It has no devices and no taps, so it keeps VPB on its n-well and VNB on its substrate as the
# logic cells do, and as the kit's fillers do, in the kit's port order. A design ties them to VPWR and
# VGND as it ties a logic cell's, and tap_1 holds the wells at those supplies.
CIRCUITS = {"fill_1": Circuit(cell="fill_1", ports=("VGND", "VNB", "VPB", "VPWR"), devices=(), kind="fill")}


def draw(r: Rules, cell: str) -> CellLayout:
    c = CellLayout(r, full_name(cell), 1)
    draw_template(c, "fill")
    return c
