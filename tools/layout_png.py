#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_png.py  small PNG of a drawn cell from its GDS
# ---------------------------------------------------------------------------
"""Usage: layout_png.py GDS PNG [--width PIXELS]

Draws the top cell with the PDK's KLayout layer colours. Fails when the GDS,
the layer file or the written picture is missing.
"""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_FILE = "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# drawn layers that show the floorplan; implants and markers are hidden
SHOWN = {
    (64, 20),   # nwell
    (65, 20),   # diffusion
    (66, 20),   # poly
    (67, 20),   # local interconnect
    (68, 20),   # metal1
    (69, 20),   # metal2
    (70, 20),   # metal3
    (71, 20),   # metal4
    (89, 44),   # MIM capacitor
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args(argv)

    if not os.path.isfile(args.gds):
        sys.exit(f"layout_png: no GDS at {args.gds}")
    layers = os.path.join(os.environ.get("PDK_ROOT", ""), LAYER_FILE)
    if not os.path.isfile(layers):
        sys.exit(f"layout_png: no layer file at {layers}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    view.load_layer_props(layers)
    layout = view.cellview(index).layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"layout_png: {args.gds} has {len(tops)} top cells")

    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(node, props)
        node.next()

    view.max_hier()
    view.zoom_fit()
    box = tops[0].dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)
    if not os.path.isfile(args.png) or os.path.getsize(args.png) == 0:
        sys.exit(f"layout_png: nothing written to {args.png}")
    print(f"{args.png}: {args.width} x {height} px, cell {tops[0].name} "
          f"{box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
