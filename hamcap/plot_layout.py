"""Write a PNG of a GDS with the kit's layer colours.

    $PYTHON_EXE -m hamcap.plot_layout CELL.gds CELL.png
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    gds, png = argv
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    # the image takes the cell's proportions, 900 pixels across
    box = view.active_cellview().cell.dbbox()
    height = max(200, min(900, round(900 * box.height() / box.width()) + 60))
    view.save_image_with_options(png, 900, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main(sys.argv[1:])
