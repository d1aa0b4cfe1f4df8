"""Layout picture of the first integrator.

Draws a GDS layout into a PNG with the klayout Python module, one colour a
layer. This script made doc/int1_layout.png from build/layout/int1.gds.
"""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    # (layer, datatype, colour, name)
    (64, 20, "#b0d0ff", "nwell"),
    (65, 20, "#30a030", "diff"),
    (65, 44, "#30a030", "tap"),
    (66, 20, "#d03030", "poly"),
    (67, 20, "#c080ff", "li"),
    (68, 20, "#3050ff", "met1"),
    (69, 20, "#ff40c0", "met2"),
    (70, 20, "#20c0c0", "met3"),
    (89, 44, "#ffb000", "capm"),
    (71, 20, "#a0a000", "met4"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1100)
    parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"))
    args = parser.parse_args()

    print(f"layout_png: reading {args.gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    if layout.top_cell() is None:
        sys.exit("layout_png: the file has no top cell")
    for layer, datatype, colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 5 if name in ("met3", "met4", "capm") else 1
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = db.DBox(*args.window) if args.window else layout.top_cell().dbbox().enlarged(2, 2)
    view.zoom_box(box)
    height = int(args.width * box.height() / box.width())
    print(f"layout_png: writing {args.png} ({args.width} x {height})")
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
