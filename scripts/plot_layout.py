"""Layout plot"""
import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# GDS layer and datatype of what the plot shows: wells, diffusion, poly, local
# interconnect, metal 1 to 4 and the MIM top plate
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main():
    parser = argparse.ArgumentParser(description="Plot a GDS layout to a PNG.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--pixels", type=int, default=700)
    args = parser.parse_args()
    if not args.gds.is_file():
        sys.exit(f"plot_layout: {args.gds} is missing; run make layout")

    # load and keep the shown layers
    view = lay.LayoutView()
    view.load_layout(str(args.gds))
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        shown = (properties.source_layer, properties.source_datatype) in SHOWN
        if not shown:
            properties.visible = False
            view.set_layer_properties(layers, properties)
        layers.next()

    # fit the cell into a picture of its own aspect
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(args.pixels * box.height() / box.width()))
    view.zoom_box(box.enlarged(db.DVector(0.5, 0.5)))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.pixels, height)
    print(f"plot_layout: wrote {args.png} ({args.png.stat().st_size // 1024} kB) from {args.gds}")


if __name__ == "__main__":
    main()
