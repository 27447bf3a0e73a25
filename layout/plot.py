# ----------------------------------------------------------------------------
# plot.py    Picture of the drawn core from the built GDS
# ----------------------------------------------------------------------------
# Run by make layout-plot through KLayout in batch:
#   klayout -zz -r layout/plot.py -rd cells="a.gds b.gds" -rd layers=FILE.lyp -rd out=FILE.png

import os
import sys

import klayout.db as db
import klayout.lay as lay

SPACING = 10.0      # um between cells
WIDTH = 1400        # pixels
LABEL_HEIGHT = 3.0  # um


def fail(message):
    print(f"layout-plot: {message}", file=sys.stderr)
    sys.exit(1)


names = globals().get("cells", "").split()
layer_file = globals().get("layers", "")
out = globals().get("out", "")
if not names or not layer_file or not out:
    fail("cells, layers and out must all be given")
if not os.path.isfile(layer_file):
    fail(f"missing layer properties {layer_file}")

# ----------------------------------------------------------------------------
# Cells side by side in one layout
# ----------------------------------------------------------------------------

core = db.Layout()
core.dbu = 0.001
top = core.create_cell("core")
text_layer = core.layer(63, 0)
x = 0.0
for path in names:
    if not os.path.isfile(path):
        fail(f"missing {path}")
    part = db.Layout()
    part.read(path)
    tops = part.top_cells()
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells")
    cell = core.create_cell(tops[0].name)
    cell.copy_tree(tops[0])
    box = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(),
                                 db.DTrans(x - box.left, -box.bottom)))
    top.shapes(text_layer).insert(db.DText(tops[0].name, db.DTrans(x, -2 * LABEL_HEIGHT)))
    x += box.width() + SPACING

# ----------------------------------------------------------------------------
# Picture
# ----------------------------------------------------------------------------

view = lay.LayoutView()
index = view.show_layout(core, False)
view.load_layer_props(layer_file)
view.max_hier()
view.zoom_fit()
bounds = top.dbbox()
height = int(WIDTH * bounds.height() / bounds.width()) + 80
view.save_image(out, WIDTH, height)
print(f"layout-plot: {len(names)} cells, {bounds.width():.1f} x {bounds.height():.1f} um, {out}")
