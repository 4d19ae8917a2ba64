import re
import sys

import klayout.db as db

BOUNDARY = (189, 4)
METAL1 = (8, 0)


def fail(message):
    sys.exit(f"hv: {message}")


def lef_size(path, keyword, name):
    try:
        text = open(path).read()
    except OSError as error:
        fail(f"can't read {path}: {error.strerror}")
    block = re.search(rf"^\s*{keyword}\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$",
                      text, re.S | re.M)
    if not block:
        fail(f"{path} holds no {keyword} {name}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", block.group(1), re.M)
    if not size:
        fail(f"{path}: {keyword} {name} has no SIZE")
    return float(size.group(1)), float(size.group(2)), block.group(1)


def main(arguments):
    if len(arguments) != 4:
        sys.exit("usage: check_gds.py CELL.gds CELL.lef hv_site.lef CELL")
    gds, lef, site_lef, name = arguments

    site_width, site_height, _ = lef_size(site_lef, "SITE", "hv_site")
    width, height, macro = lef_size(lef, "MACRO", name)
    if not re.search(r"^\s*SITE\s+hv_site\s*;", macro, re.M):
        fail(f"{lef}: {name} is not on hv_site")
    if abs(height - site_height) > 1e-6:
        fail(f"{lef}: {name} is {height} um high, the site {site_height} um")
    sites = round(width / site_width)
    if sites < 1 or abs(sites * site_width - width) > 1e-6:
        fail(f"{lef}: {name} is {width} um wide, not a whole number of {site_width} um sites")

    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail(f"can't read {gds}: {error}")
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [name]:
        fail(f"{gds} holds the top cells {tops}, not [{name!r}]")
    top = layout.top_cell()

    boundary = db.Region(top.begin_shapes_rec(layout.layer(*BOUNDARY))).merged()
    expected = db.Box(0, 0, round(width / layout.dbu), round(height / layout.dbu))
    if boundary.count() != 1 or boundary.bbox() != expected:
        fail(f"{gds}: the prBoundary of {name} is {boundary.bbox()}, the LEF gives {expected}")
    if db.Region(top.begin_shapes_rec(layout.layer(*METAL1))).is_empty():
        fail(f"{gds}: {name} has no Metal1")
    print(f"{name}: {width:.3f} x {height:.3f} um, GDS and LEF agree")


if __name__ == "__main__":
    main(sys.argv[1:])
