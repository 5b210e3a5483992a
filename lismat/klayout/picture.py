# klayout -zz -rd gds=CELL.gds -rd cell=TOP -rd out=CELL.png -rd commit=HASH -r picture.py
import os
import sys
import pya

WIDTH = 1600

# bottom of the stack first; the view paints later entries over earlier ones
LAYERS = [
    ("NWell", 31, 0, 0x7fbf7f, 5),
    ("Activ", 1, 0, 0x2e8b57, 3),
    ("rppd", 28, 0, 0xb8860b, 2),
    ("GatPoly", 5, 0, 0xd62728, 10),
    ("EmWind", 33, 0, 0xff6600, 0),
    ("EmWiHV", 156, 0, 0xff6600, 0),
    ("EmPoly", 55, 0, 0xcc3300, 14),
    ("Metal1", 8, 0, 0x1f5fbf, 4),
    ("Metal2", 10, 0, 0xe08000, 8),
    ("Metal3", 30, 0, 0xc2188b, 5),
    ("Metal4", 50, 0, 0x008b8b, 9),
    ("Metal5", 67, 0, 0x8b5a2b, 3),
    ("TopMetal1", 126, 0, 0x808000, 11),
    ("MIM", 36, 0, 0x7b3fa0, 1),
]


def fail(message):
    print(f"lismat: error: {message}")
    sys.exit(2)


gds = globals().get("gds")
name = globals().get("cell")
out = globals().get("out")
commit = globals().get("commit")
if not gds or not name or not out or not commit:
    fail("gds, cell, out and commit must be given")

if not os.path.isfile(gds):
    fail(f"no GDS at {gds}")
layout = pya.Layout()
try:
    layout.read(gds)
except Exception as problem:
    fail(f"cannot read {gds}: {problem}")
top = layout.cell(name)
if top is None:
    fail(f"{gds} holds no cell {name}")
outline = top.dbbox()
if outline.empty():
    fail(f"cell {name} in {gds} is empty")

# caption as polygons below the cell
# Texts in a saved image keep a fixed pixel size, so the caption is drawn as
# shapes on layers of its own that scale with the cell. The generator's font
# has capitals only; the cell name and hash come out in upper case.
text = f"{name}   {outline.width():.2f} x {outline.height():.2f} um   drawn from commit {commit}"
glyphs = pya.TextGenerator.default_generator().text(text, layout.dbu)
size = max(outline.width(), outline.height())
scale = 0.018 * size / (glyphs.bbox().height() * layout.dbu)
gap = 0.03 * size
glyphs.transform(pya.ICplxTrans(scale))
left = outline.left / layout.dbu
bottom = (outline.bottom - gap) / layout.dbu - glyphs.bbox().top
glyphs.move(round(left - glyphs.bbox().left), round(bottom))

caption = layout.insert_layer(pya.LayerInfo("lismat_caption"))
frame = layout.insert_layer(pya.LayerInfo("lismat_outline"))
top.shapes(caption).insert(glyphs)
top.shapes(frame).insert(outline.to_itype(layout.dbu))

view = pya.LayoutView()
index = view.show_layout(layout, False)
view.select_cell(top.cell_index(), index)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("grid-show-ruler", "false")
view.set_config("text-visible", "false")
view.set_config("cell-box-visible", "false")

# layer list
view.clear_layers()
shown = []
for label, number, datatype, colour, pattern in LAYERS:
    found = layout.find_layer(number, datatype)
    if found is None or top.begin_shapes_rec(found).at_end():
        continue
    properties = pya.LayerProperties()
    properties.source = f"{number}/{datatype}@{index + 1}"
    properties.name = label
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = pattern
    properties.width = 2 if label == "MIM" else 1
    view.insert_layer(view.end_layers(), properties)
    shown.append(label)
for source, colour, pattern in (("lismat_outline", 0x606060, 1), ("lismat_caption", 0x000000, 0)):
    properties = pya.LayerProperties()
    properties.source = f"{source}@{index + 1}"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = pattern
    view.insert_layer(view.end_layers(), properties)

area = outline + glyphs.bbox().to_dtype(layout.dbu)
area = area.enlarged(gap, gap)
height = round(WIDTH * area.height() / area.width())
try:
    view.save_image_with_options(out, WIDTH, height, 0, 1, 0, area, False)
except Exception as problem:
    fail(f"cannot write {out}: {problem}")
if not os.path.isfile(out) or os.path.getsize(out) == 0:
    fail(f"no picture written to {out}")
print(f"lismat: {name} drawn to {out}, {WIDTH} x {height} px, layers {' '.join(shown)}")
