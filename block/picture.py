"""A PNG of a layout, with the kit's layer colours, for a reader to look at.

    $PYTHON_EXE block/picture.py GDS PNG LYP
"""
import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) != 3:
        print("usage: picture.py GDS PNG LYP", file=sys.stderr)
        return 2
    gds, png, lyp = argv
    for path in (gds, lyp):
        if not os.path.isfile(path):
            print(f"hv: picture: no {path}", file=sys.stderr)
            return 1
    if os.path.exists(png):
        os.remove(png)
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1600, 1280)
    with open(png, "rb") as handle:
        if handle.read(8) != b"\x89PNG\r\n\x1a\n":
            print(f"hv: picture: {png} is not a PNG", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
