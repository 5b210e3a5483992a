# klayout -zz -rd path=OUT.gds -r bare_polyres.py
# a resistor body (PolyRes 128/0) with no pSD or SalBlock around it
import pya

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("bare")
top.shapes(layout.layer(128, 0)).insert(pya.Box(0, 0, 1000, 12000))
layout.write(path)
