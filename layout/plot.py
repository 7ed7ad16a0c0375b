# ----------------------------------------------------------------------------
# plot.py: PNG picture of a drawn GDS
# ----------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = "$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH            = 1400


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.expandvars(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    extent = view.cellview(0).cell.dbbox()
    view.save_image(png, WIDTH, round(WIDTH * 1.04 * extent.height() / extent.width()))
    print(f"{png}: {extent.width():.1f} x {extent.height():.1f} um")


if __name__ == "__main__":
    main(*sys.argv[1:3])
