# klayout -zz -rd device=npn13G2 -rd cell=NAME -rd out=PATH [-rd params="Nx=1 le=0.9u"] -r pcell_unit.py
# Draws one device of the kit's SG13_dev library as a flat cell and prints
# its outline and terminal boxes in um, one "lismat: KIND x1 y1 x2 y2" a line.
import sys
import pya

device = globals().get("device")
cell_name = globals().get("cell")
out = globals().get("out")
params_text = globals().get("params", "")
if not device or not cell_name or not out:
    print("lismat: error: device, cell and out must be given")
    sys.exit(2)

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    print("lismat: error: the kit's SG13_dev library is not loaded; set KLAYOUT_PATH to the kit's klayout folder")
    sys.exit(2)
if library.layout().pcell_declaration(device) is None:
    print(f"lismat: error: SG13_dev has no PCell {device}")
    sys.exit(2)

params = {}
for word in params_text.split():
    key, value = word.split("=", 1)
    params[key] = int(value) if value.isdigit() else value

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
pcell = layout.create_cell(device, "SG13_dev", params)
top = layout.create_cell(cell_name)
top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
top.flatten(True)


def layer_region(number, datatype):
    index = layout.find_layer(number, datatype)
    if index is None:
        return pya.Region()
    return pya.Region(top.begin_shapes_rec(index))


def report(kind, box):
    print("lismat: %s %.3f %.3f %.3f %.3f" % (kind, box.left * layout.dbu, box.bottom * layout.dbu,
                                              box.right * layout.dbu, box.top * layout.dbu))


# the substrate ring is the Activ polygon with a hole
active = layer_region(1, 0)
report("outline", active.bbox())
rings = [polygon for polygon in active.merged().each() if polygon.holes() > 0]
if device.startswith("npn13G2"):
    if len(rings) != 1:
        print("lismat: error: the npn13G2 PCell did not give one substrate ring")
        sys.exit(2)
    report("inner", pya.Polygon(list(rings[0].each_point_hole(0))).bbox())

# terminals from the pin shapes: Metal1 pins are collector (upper) and base (lower), Metal2 is the emitter
if device.startswith("npn13G2"):
    metal1_pins = sorted(layer_region(8, 2).each(), key=lambda polygon: polygon.bbox().center().y)
    emitter = layer_region(10, 0).bbox()
    if len(metal1_pins) != 2 or emitter.empty():
        print("lismat: error: the npn13G2 PCell did not give two Metal1 pins and an emitter on Metal2")
        sys.exit(2)
    report("base", metal1_pins[0].bbox())
    report("collector", metal1_pins[1].bbox())
    report("emitter", emitter)

# The PCell's texts stay: the kit's DRC deck finds the device by the text on
# HeatTrans, and without it flags the PCell's own base contact.
for index in list(layout.each_cell()):
    if index.cell_index() != top.cell_index() and index.parent_cells() == 0:
        layout.delete_cell(index.cell_index())

layout.write(out)
print("lismat: written", out)
