import sys
import klayout.db as db

# boxes of one layer in the top cell, in um
path, layer, datatype = sys.argv[1], int(sys.argv[2]), int(sys.argv[3])
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
index = layout.find_layer(layer, datatype)
if index is None:
    sys.exit(f"{path}: no layer {layer}/{datatype}")
region = db.Region(top.begin_shapes_rec(index)).merged()
for box in sorted(polygon.bbox() for polygon in region.each()):
    print(f"{box.left * layout.dbu:.3f} {box.bottom * layout.dbu:.3f} {box.right * layout.dbu:.3f} {box.top * layout.dbu:.3f}")
