import sys

import klayout.db as db


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: gds_layers.py CELL.gds PSD_Y")
    path, psd_y = arguments[0], float(arguments[1])
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        sys.exit(f"gds_layers: can't read {path}: {error}")
    top = layout.top_cell()

    def region(layer, datatype):
        return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()

    outline = region(189, 4)
    if outline.is_empty():
        sys.exit(f"gds_layers: {path} has no prBoundary (189/4)")
    box = outline.bbox()
    p_half = db.Region(db.Box(box.left, round(psd_y / layout.dbu), box.right, box.top))
    nwell, active, psd = region(31, 0), region(1, 0), region(14, 0)
    um2 = layout.dbu ** 2
    print(f"outline_um2 = {outline.area() * um2:.4f}")
    print(f"outline_without_thickgateox_um2 = {(outline - region(44, 0)).area() * um2:.4f}")
    print(f"p_half_without_psd_um2 = {(p_half - psd).area() * um2:.4f}")
    print(f"nwell_active_under_psd_um2 = {(active & nwell & psd).area() * um2:.4f}")
    print(f"nwell_active_without_psd_um2 = {((active & nwell) - psd).area() * um2:.4f}")
    print(f"nbulay_um2 = {region(32, 0).area() * um2:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
