#!/usr/bin/env python3
"""Block GDS with drawn pin metal."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

# pin purpose and drawing purpose of each routing layer of the kit, li1 to met5
PIN_TO_DRAWING = {(67, 16): (67, 20), (68, 16): (68, 20), (69, 16): (69, 20), (70, 16): (70, 20),
                  (71, 16): (71, 20), (72, 16): (72, 20)}


class PinError(RuntimeError):
    """A GDS that cannot be mended."""


def mend(source: Path, target: Path) -> int:
    """Copy SOURCE to TARGET with every pin shape of the top cell also drawn on its metal; the count.

    The flow's GDS draws a block pin on the pin purpose alone where the pin reaches past its wire, and Magic
    then reads the pin's label on no metal, so the port is parted from the wire in LVS.
    """
    if not source.is_file():
        raise PinError(f"{source}: no such file")
    layout = db.Layout()
    layout.read(str(source))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PinError(f"{source}: {len(tops)} top cells, expected one")
    top = tops[0]
    count = 0
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        drawing = PIN_TO_DRAWING.get((info.layer, info.datatype))
        if drawing is None:
            continue
        target_index = layout.layer(*drawing)
        for shape in top.shapes(index).each(db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths):
            top.shapes(target_index).insert(shape.polygon)
            count += 1
    if count == 0:
        raise PinError(f"{source}: no pin shape in {top.name}")
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    return count


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="draw the block's pin shapes on their metal for LVS")
    ap.add_argument("source", type=Path)
    ap.add_argument("target", type=Path)
    args = ap.parse_args(argv)
    try:
        count = mend(args.source, args.target)
    except PinError as e:
        print(f"pin_metal: {e}", file=sys.stderr)
        return 2
    print(f"pin_metal: {count} pin shapes drawn on their metal, wrote {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
