# klayout -zz -rd path=OUT.gds -r small_layout.py
# a cell "small" with one transistor-like child placed twice under metal
import pya

layout = pya.Layout()
layout.dbu = 0.001
unit = layout.create_cell("unit")
unit.shapes(layout.layer(1, 0)).insert(pya.Box(0, 0, 4000, 2000))
unit.shapes(layout.layer(5, 0)).insert(pya.Box(1800, -500, 2200, 2500))
unit.shapes(layout.layer(8, 0)).insert(pya.Box(200, 200, 1200, 1800))

top = layout.create_cell("small")
top.insert(pya.CellInstArray(unit.cell_index(), pya.Trans(1000, 1000)))
top.insert(pya.CellInstArray(unit.cell_index(), pya.Trans(6000, 1000)))
top.shapes(layout.layer(31, 0)).insert(pya.Box(0, 0, 11000, 4000))
top.shapes(layout.layer(10, 0)).insert(pya.Box(1000, 3000, 10000, 3600))
layout.write(path)
