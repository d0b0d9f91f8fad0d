# Deliberate test bug: moves one vertex of inv_1's built GDS one database unit (0.001 um)
# off the 0.005 um manufacturing grid. The kit deck's OFFGRID rules in the drc check must
# catch it. Magic keeps every coordinate on the grid, so the flaw is put into the built file.

import sys

import klayout.db as db

GRID = 5
POLY = (66, 20)

# Lower half of A's poly contact pad, below the poly bar to the gate
PAD = db.Box(185, 1555, 455, 1650)
CORNER = db.Point(455, 1650)
MOVED = db.Point(456, 1650)

path = sys.argv[1]
print(f"grid_offgrid: reading {path}")
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
if abs(layout.dbu - 0.001) > 1e-12:
    sys.exit(f"grid_offgrid: {path} has a database unit of {layout.dbu} um, not 0.001")

# Find the pad
poly_layer = layout.find_layer(*POLY)
pads = [shape for shape in top.shapes(poly_layer).each() if shape.is_box() and shape.box == PAD]
if len(pads) != 1:
    sys.exit(f"grid_offgrid: no poly box {PAD} in {path}; inv_1 has changed, so choose the vertex again")

# Move the pad's corner on the bar one unit outwards
# That corner meets the bar's lower edge, so the slanted side leaves no acute corner for a
# width or spacing rule to flag. The nearest other poly is the gate, 0.345 um away (poly.2 is
# 0.21), and the pad's enclosure of its contact only grows.
points = [db.Point(PAD.left, PAD.bottom), db.Point(PAD.left, PAD.top),
          db.Point(PAD.right, PAD.top), db.Point(PAD.right, PAD.bottom)]
points = [MOVED if point == CORNER else point for point in points]
top.shapes(poly_layer).erase(pads[0])
top.shapes(poly_layer).insert(db.SimplePolygon(points, True))
layout.write(path)
print(f"grid_offgrid: moved poly vertex {CORNER} to {MOVED} and wrote {path}")

# Read the file back and confirm the vertex
check = db.Layout()
check.read(path)
check_top = check.top_cell()
found = 0
for shape in check_top.shapes(check.find_layer(*POLY)).each():
    if shape.is_polygon() or shape.is_simple_polygon():
        found += sum(1 for vertex in shape.simple_polygon.each_point() if vertex == MOVED)
if found != 1:
    sys.exit(f"grid_offgrid: {path} holds poly vertex {MOVED} {found} times, not once")
if MOVED.x % GRID == 0 and MOVED.y % GRID == 0:
    sys.exit(f"grid_offgrid: poly vertex {MOVED} is on the {GRID} unit grid")
print(f"grid_offgrid: {path} holds poly vertex {MOVED}, off the {GRID} unit grid")
