# ---------------------------------------------------------------------------
# cut_layout.py      Cuts a window out of every layer of a GDS
# ---------------------------------------------------------------------------
"""Usage: cut_layout.py IN OUT X1 Y1 X2 Y2

Writes IN to OUT with every shape inside the window (um) removed, as a
planted defect for the probes' own tests.
"""

import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
x1, y1, x2, y2 = (float(value) for value in sys.argv[3:7])
window = db.Region(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))
for index in layout.layer_indexes():
    shapes = db.Region(top.begin_shapes_rec(index))
    top.clear(index)
    top.shapes(index).insert(shapes - window)
top.flatten(True)
layout.write(sys.argv[2])
