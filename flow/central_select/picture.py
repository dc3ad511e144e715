"""Select block picture.

Writes a PNG of a routed select block, the central one or a routing of the sensor select block, with the
V_SENSOR column, its VGND shields and the lead to the pin emphasised on met2. Run it with $PYTHON_EXE or
the repository's .venv, which both hold klayout:

    python flow/central_select/picture.py build/block/central/6_final.gds doc/central-select.png
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

# the flow's own python holds klayout but not this package, so the repository root goes on the path
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from edgetherm_hvgen.write.picture import add_layer, new_view  # noqa: E402

# GDS layer, datatype and style name of each layer, drawn bottom to top in the project's styles
LAYERS = [
    (64, 20, "nwell"),
    (65, 20, "diff"),
    (66, 20, "poly"),
    (67, 20, "li1"),
    (68, 20, "met1"),
    (69, 20, "met2"),
    (70, 20, "met3"),
    (71, 20, "met4"),
    (72, 20, "met5"),
]
WIDTH = 1600
HEIGHT = 1360


def draw(gds: Path, png: Path) -> None:
    """Load the routed GDS and save one PNG of its top cell."""
    if not gds.is_file():
        raise FileNotFoundError(f"no routed GDS at {gds}")
    view = new_view(text=False)
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds} holds {len(tops)} top cells, not one")
    view.clear_layers()

    # add the layers bottom to top
    for layer, datatype, name in LAYERS:
        add_layer(view, f"{layer}/{datatype}@{index + 1}", name, transparent=name != "met2")

    # fit the block and save
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, HEIGHT)
    box = tops[0].dbbox()
    print(f"picture: {tops[0].name} {box.width():.2f} x {box.height():.2f} um -> {png}")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    args = parser.parse_args(argv)
    try:
        draw(args.gds, args.png)
    except (OSError, ValueError) as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
