# klayout -zz -rd path=RING.gds -rd inner_path=INNER.gds -r inner_gds.py
# The inner cell's own GDS replaces its copy in the outer cell's GDS.
import sys
import pya

path = globals().get("path")
inner_path = globals().get("inner_path")
if not path or not inner_path:
    print("lismat: error: path and inner_path must be given")
    sys.exit(2)

layout = pya.Layout()
layout.read(path)
options = pya.LoadLayoutOptions()
options.cell_conflict_resolution = pya.LoadLayoutOptions.CellConflictResolution.OverwriteCell
layout.read(inner_path, options)
layout.write(path)
