"""Generates doc/folder_layout.png from the GDS that layout/lodex_folder.tcl writes (make picture)."""
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# diffusion, poly, high-resistance poly, li, metal1 to metal3; taps, implants and cuts are left out
SHOWN = {(65, 20), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20)}

# details under the whole array: the left end of the pair row and the start of the resistor arrays, um
DETAILS = [((-8.0, 22.0), 8.0), ((250.8, 333.8), 3.5)]


def compose(layout, top):
    """A picture cell with the whole array on top and magnified details below it."""
    picture = layout.create_cell("picture")
    picture.insert(db.DCellInstArray(top.cell_index(), db.DTrans()))
    whole = top.dbbox()
    x = whole.left
    for (left, right), magnification in DETAILS:
        region = db.DBox(left, whole.bottom, right, whole.top)
        clipped = layout.clip(top.cell_index(), region.to_itype(layout.dbu))
        y = whole.bottom - 15.0 - magnification * whole.top
        shift = db.DCplxTrans(magnification, 0, False, x - magnification * left, y)
        picture.insert(db.DCellInstArray(clipped, shift))
        x += magnification * (right - left) + 20.0
    return picture


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout/lodex_folder.gds")
    parser.add_argument("--output", default="doc/folder_layout.png")
    parser.add_argument("--width", type=int, default=1800)
    options = parser.parse_args(arguments)
    gds = Path(options.gds)
    if not gds.is_file():
        sys.exit(f"{gds}: no layout, run make layout first")
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

    layout = db.Layout()
    layout.read(str(gds))
    picture = compose(layout, layout.cell("lodex_folder"))

    view = lay.LayoutView()
    view.show_layout(layout, True)
    view.load_layer_props(str(properties))
    view.active_cellview().cell = picture
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    extent = picture.dbbox()
    height = int(options.width * extent.height() / extent.width())
    view.resize(options.width, height)
    view.zoom_box(extent.enlarged(5.0, 5.0))
    view.save_image(options.output, options.width, height)


if __name__ == "__main__":
    main()
