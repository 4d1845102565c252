"""Layout plot of a drawn cell."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=600)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"layout_png: {args.gds} is missing")
    layer_props = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(layer_props):
        sys.exit(f"layout_png: {layer_props} is missing")

    # load the cell with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(layer_props)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # keep the plot's aspect that of the cell
    box = view.active_cellview().cell.dbbox()
    if box.empty():
        sys.exit(f"layout_png: {args.gds} has an empty top cell")
    height = max(200, int(args.width * box.height() / box.width()))
    view.zoom_box(box.enlarged(db.DVector(box.width() * 0.02, box.height() * 0.02)))
    view.save_image(args.png, args.width, height)
    print(f"layout_png: {args.png} ({box.width():.1f} um by {box.height():.1f} um)")


if __name__ == "__main__":
    main()
