# klayout -zz -rd path=CELL.gds -rd wanted=30/0=metal3,10/0=metal2 -r gds_boxes.py
# Prints "NAME x1 y1 x2 y2" in um for every merged polygon of each wanted
# layer of the top cell, flattened.
import sys
import pya

path = globals().get("path")
wanted = globals().get("wanted")
if not path or not wanted:
    print("lismat: error: path and wanted must be given")
    sys.exit(2)

layout = pya.Layout()
layout.read(path)
top = layout.top_cell()
for pair in wanted.split(","):
    number, name = pair.split("=")
    layer, datatype = number.split("/")
    index = layout.find_layer(int(layer), int(datatype))
    if index is None:
        continue
    region = pya.Region(top.begin_shapes_rec(index)).merged()
    for polygon in region.each():
        box = polygon.bbox()
        print("%s %.3f %.3f %.3f %.3f" % (name, box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu))
