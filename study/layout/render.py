"""Picture of a GDS cell, drawn by KLayout with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def render(gds, png, window=None, width=1600, height=1200, layers=None):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if PROPERTIES.is_file():
        view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    if layers:
        wanted = set(layers)
        item = view.begin_layers()
        while not item.at_end():
            node = item.current()
            node.visible = node.source_layer in wanted or any(
                f"{node.source_layer}/{node.source_datatype}" == name for name in wanted)
            item.next()
    if window:
        import klayout.db as db
        view.zoom_box(db.DBox(*window))
    else:
        view.zoom_fit()
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--window", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"), help="area in um")
    parser.add_argument("--size", type=int, nargs=2, default=(1600, 1200), metavar=("WIDTH", "HEIGHT"))
    parser.add_argument("--layers", nargs="+", help="GDS layer numbers (or layer/datatype) to show")
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        print(f"no GDS at {args.gds}", file=sys.stderr)
        return 1
    render(args.gds, args.png, args.window, *args.size, layers=args.layers)
    return 0


if __name__ == "__main__":
    sys.exit(main())
