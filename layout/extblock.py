"""Adds the EXTBlock (111/0) that Magic leaves out of its GDS over rppd resistors."""

import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
resistors = (body + poly.interacting(body)).merged()
if resistors.is_empty():
    sys.exit(f"{sys.argv[1]}: no rppd body (128/0) found")
top.shapes(layout.layer(111, 0)).insert(resistors.sized(round(0.18 / layout.dbu)))
layout.write(sys.argv[1])
