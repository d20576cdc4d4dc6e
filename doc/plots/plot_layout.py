# ----------------------------------------------------------------------------
# plot_layout.py   a drawn block's picture from make layout's GDS
# ----------------------------------------------------------------------------
# Writes CELL_layout.png beside this file from build/layout/CELL.gds, which
# make layout draws, for the cell named on the command line (fine_line or
# dco, fine_line by default). It needs the klayout module of the kit's Python
# ($PYTHON_EXE) and the kit's layer colours.

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]

# layers shown, by GDS layer and datatype
SHOWN = {
    (1, 0),    # Activ
    (5, 0),    # GatPoly
    (24, 0),   # RES, the rsil bodies
    (8, 0),    # Metal1
    (10, 0),   # Metal2
    (30, 0),   # Metal3
    (50, 0),   # Metal4
    (31, 0),   # NWell
    (36, 0),   # MIM
    (126, 0),  # TopMetal1
}
# Layers are filled solid, which keeps the picture small, and the wells in
# outline, so that the devices inside them stay in view.
OUTLINED = {(31, 0)}
SOLID    = 0
HOLLOW   = 1
WIDTH    = 1600


def main(cell="fine_line"):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    image = HERE / f"{cell}_layout.png"
    if not gds.is_file():
        sys.exit(f"{gds}: no layout, run make layout first")
    colours = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(colours))
    view.max_hier()

    # every other layer hidden
    shown = 0
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        visible = (node.source_layer, node.source_datatype) in SHOWN
        node.visible = visible
        node.dither_pattern = HOLLOW if (node.source_layer, node.source_datatype) in OUTLINED else SOLID
        shown += visible
        view.set_layer_properties(layers, node)
        layers.next()
    if not shown:
        sys.exit(f"{colours}: none of the shown layers has properties")

    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = round(WIDTH * box.height() / box.width())
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image_with_options(str(image), WIDTH, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main(*sys.argv[1:2])
