"""Layout pictures."""
from __future__ import annotations

from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Fill colour, frame colour and dither pattern of each layer, by the rule table's name. The central select
# block's picture (flow/central_select/picture.py) and the datasheets' cell pictures share them, so a layer
# looks the same in every picture of the project.
STYLES = {
    "prboundary": (0xFFFFFF, 0x000000, 1),
    "nwell": (0xD9E8D2, 0xA8C49A, 1),
    "hvi": (0xFFFFFF, 0x9E9E9E, 1),
    "diff": (0x7FBF7F, 0x4C8C4C, 5),
    "tap": (0x5FA05F, 0x2C6C2C, 5),
    "poly": (0xE06060, 0xB03030, 5),
    "licon1": (0x303030, 0x303030, 0),
    "li1": (0xB9A0D9, 0x7E63A6, 9),
    "mcon": (0x202080, 0x202080, 0),
    "met1": (0x6FA8DC, 0x3D78B0, 9),
    "via": (0x802020, 0x802020, 0),
    "met2": (0xF2A33A, 0xC0771A, 0),
    "met3": (0x4FB3A9, 0x2F7F77, 13),
    "met4": (0x9E9E9E, 0x6E6E6E, 14),
    "met5": (0xBDBDBD, 0x8E8E8E, 15),
}

# layers of a cell picture, bottom to top, with the label layers whose pin names it prints
CELL_LAYERS = ("prboundary", "nwell", "hvi", "diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2")
CELL_LABELS = ("li1_label", "met1_label", "met2_label")

# Every cell picture has one scale, so that you can compare cells by eye. The legend stands right of the
# cell in squares of LEGEND_BOX um, one every LEGEND_STEP um, with its names in KLayout's built-in font.
PIXELS_PER_UM = 80
MARGIN_UM = 0.2
LEGEND_BOX = 0.25
LEGEND_STEP = 0.36
LEGEND_WIDTH = 1.8
FONT_SIZE = "2"


class PictureError(ValueError):
    pass


def new_view(text: bool) -> lay.LayoutView:
    """A layout view with a white background and no grid, with or without texts."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true" if text else "false")
    return view


def add_layer(view: lay.LayoutView, source: str, name: str, transparent: bool = True) -> None:
    """Add SOURCE on top of the view's layers in the style of the layer NAME."""
    fill, frame, dither = STYLES[name]
    props = lay.LayerPropertiesNode()
    props.source = source
    props.fill_color = fill
    props.frame_color = frame
    props.dither_pattern = dither
    props.name = name
    props.transparent = transparent
    view.insert_layer(view.end_layers(), props)


def _present(layout: db.Layout, cell: db.Cell, gds: dict[str, tuple[int, int]]) -> list[str]:
    """The layers of CELL_LAYERS that hold a shape in CELL."""
    found = []
    for name in CELL_LAYERS:
        index = layout.find_layer(*gds[name])
        if index is not None and not cell.bbox_per_layer(index).empty():
            found.append(name)
    return found


def cell_picture(gds_path: Path, png: Path, gds: dict[str, tuple[int, int]]) -> list[str]:
    """Write a PNG of the one cell in GDS_PATH with a legend of its layers; the layers drawn.

    GDS maps each layer name of CELL_LAYERS and CELL_LABELS to its GDS layer and datatype.
    """
    if not gds_path.is_file():
        raise PictureError(f"{gds_path}: no GDS")
    layout = db.Layout()
    layout.read(str(gds_path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PictureError(f"{gds_path} holds {len(tops)} top cells, not one")
    cell = tops[0]
    names = _present(layout, cell, gds)
    if not names:
        raise PictureError(f"{gds_path}: no shape on any layer of the picture")

    # place the cell and a legend square with its name for each layer beside it
    box = cell.dbbox()
    sheet = layout.create_cell("PICTURE")
    sheet.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
    legend = layout.layer(db.LayerInfo("legend"))
    x = box.right + 2 * MARGIN_UM
    for k, name in enumerate(names):
        y = box.top - LEGEND_STEP * (k + 1)
        sheet.shapes(layout.layer(*gds[name])).insert(db.DBox(x, y, x + LEGEND_BOX, y + LEGEND_BOX))
        text = db.DText(name, db.DTrans(db.DVector(x + LEGEND_BOX + 0.1, y + LEGEND_BOX / 2)))
        text.valign = db.VAlign.VAlignCenter
        sheet.shapes(legend).insert(text)

    # draw the layers bottom to top, then the pin names and the legend's names in black
    view = new_view(text=True)
    view.set_config("text-color", "#000000")
    view.set_config("default-font-size", FONT_SIZE)
    index = view.show_layout(layout, False)
    view.select_cell(sheet.cell_index(), index)
    view.clear_layers()
    for name in names:
        add_layer(view, f"{gds[name][0]}/{gds[name][1]}@{index + 1}", name)
    for name in CELL_LABELS:
        props = lay.LayerPropertiesNode()
        props.source = f"{gds[name][0]}/{gds[name][1]}@{index + 1}"
        props.name = name
        view.insert_layer(view.end_layers(), props)
    props = lay.LayerPropertiesNode()
    props.source = f"legend@{index + 1}"
    props.name = "legend"
    view.insert_layer(view.end_layers(), props)
    view.max_hier()

    # size the window in whole pixels at the fixed scale
    left = box.left - MARGIN_UM
    bottom = min(box.bottom, box.top - LEGEND_STEP * len(names)) - MARGIN_UM
    width = round((x + LEGEND_WIDTH - left) * PIXELS_PER_UM)
    height = round((box.top + MARGIN_UM - bottom) * PIXELS_PER_UM)
    view.zoom_box(db.DBox(left, bottom, left + width / PIXELS_PER_UM, bottom + height / PIXELS_PER_UM))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return names
