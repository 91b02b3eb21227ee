#!/usr/bin/env python3
"""Pictures of the core and of one bitcell for doc/, drawn by KLayout with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYERS = Path(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))

# Layers shown: wells and implant, diffusion, poly, contacts, Metal1 to Metal4 and their vias
SHOWN = {(31, 0), (14, 0), (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0),
         (49, 0), (50, 0), (8, 25), (10, 25), (30, 25)}


def picture(gds, cell, path, width, height, box=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "3")
    index = view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.cellview(index).cell_name = cell
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    if box:
        view.zoom_box(db.DBox(*box))
    else:
        view.zoom_fit()
    view.save_image(str(path), width, height)


def main():
    gds, folder = Path(sys.argv[1]), Path(sys.argv[2])
    picture(gds, "core", folder / "core_layout.png", 1400, 900)
    picture(gds, "bitcell", folder / "bitcell_layout.png", 900, 600, (-0.4, -0.4, 3.59, 2.31))


if __name__ == "__main__":
    main()
