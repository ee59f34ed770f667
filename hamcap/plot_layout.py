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
    view.save_image_with_options(png, 900, 820, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main(sys.argv[1:])
