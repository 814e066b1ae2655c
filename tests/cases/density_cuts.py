# ------------------------------------------------------------------------------
# density_cuts.py   Test layout of known via2 cuts
# ------------------------------------------------------------------------------

import sys

import klayout.db as db

# Six via2 cuts of 0.2 um at a 0.4 um pitch along x from (1, 1), in a child
# cell placed twice, so the top cell holds twelve, one via1 cut and two via4
# cuts of 0.8 um at a 1.6 um pitch.
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
child = layout.create_cell("cuts")
via2 = layout.layer(69, 44)
via1 = layout.layer(68, 44)
via4 = layout.layer(71, 44)
for index in range(6):
    x = 1.0 + 0.4 * index
    child.shapes(via2).insert(db.DBox(x, 1.0, x + 0.2, 1.2))
top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(0.0, 0.0)))
top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(0.0, 10.0)))
top.shapes(via1).insert(db.DBox(20.0, 20.0, 20.26, 20.26))
top.shapes(via4).insert(db.DBox(30.0, 30.0, 30.8, 30.8))
top.shapes(via4).insert(db.DBox(31.6, 30.0, 32.4, 30.8))
layout.write(sys.argv[1])
