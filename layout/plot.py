# ----------------------------------------------------------------------------
# plot.py: PNG picture of drawn GDS files
# ----------------------------------------------------------------------------
import argparse
import os

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH            = 1400
SPACING          = 10.0         # um between blocks set side by side


def side_by_side(paths):
    """One layout whose top cell holds every file's top cell in a row,
    bottoms level, with their names above them."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blocks")
    text = layout.layer(68, 5)
    x = 0.0
    for path in paths:
        part = db.Layout()
        part.read(path)
        source = part.top_cell()
        cell = layout.create_cell(source.name)
        cell.copy_tree(source)
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        top.shapes(text).insert(db.DText(source.name, x, box.height() + 2.0))
        x += box.width() + SPACING
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG of one GDS, or of several in a row.")
    parser.add_argument("--row", action="store_true", help="set every GDS side by side")
    parser.add_argument("first", help="the GDS, or with --row the PNG")
    parser.add_argument("rest", nargs="+", help="the PNG, or with --row the GDS files")
    args = parser.parse_args(argv)

    view = lay.LayoutView()
    if args.row:
        png = args.first
        view.show_layout(side_by_side(args.rest), True)
    else:
        png = args.rest[0]
        view.load_layout(args.first, True)
    view.load_layer_props(os.path.expandvars(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    extent = view.cellview(0).cell.dbbox()
    view.save_image(png, WIDTH, round(WIDTH * 1.04 * extent.height() / extent.width()))
    print(f"{png}: {extent.width():.1f} x {extent.height():.1f} um")


if __name__ == "__main__":
    main()
