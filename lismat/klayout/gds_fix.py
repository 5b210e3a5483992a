# klayout -zz -rd path=CELL.gds -r gds_fix.py
# Magic writes rppd without the EXTBlock layer (111/0) that the kit's decks
# expect. Each resistor body (PolyRes 128/0) gets EXTBlock over the bounding
# box of its own pSD and SalBlock, which is what the kit's PCell draws.
import sys
import pya

path = globals().get("path")
if not path:
    print("lismat: error: path must be given")
    sys.exit(2)

layout = pya.Layout()
layout.read(path)
polyres = layout.layer(128, 0)
psd = layout.layer(14, 0)
salblock = layout.layer(28, 0)
extblock = layout.layer(111, 0)

added = 0
for cell in layout.each_cell():
    bodies = pya.Region(cell.shapes(polyres))
    if bodies.is_empty():
        continue
    covered = pya.Region(cell.shapes(extblock))
    implants = pya.Region(cell.shapes(psd)) + pya.Region(cell.shapes(salblock))
    for body in bodies.merged().each():
        body_region = pya.Region(body)
        if not (body_region - covered).is_empty():
            around = implants.interacting(body_region).merged()
            if around.is_empty():
                print(f"lismat: error: resistor body in {cell.name} at {body.bbox()} has no pSD or SalBlock")
                sys.exit(2)
            cell.shapes(extblock).insert(around.bbox())
            added += 1

layout.write(path)
print(f"lismat: EXTBlock added to {added} resistor bodies in {path}")
