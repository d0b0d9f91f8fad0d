# Reference library for the GDS reader

import sys

import klayout.db as db

if len(sys.argv) not in (2, 3):
    sys.exit("usage: reference.py OUT.gds [DBU_UM]")
path = sys.argv[1]
dbu = float(sys.argv[2]) if len(sys.argv) == 3 else 0.001

layout = db.Layout()
layout.dbu = dbu
poly = layout.layer(66, 20)
li1 = layout.layer(67, 20)
label = layout.layer(67, 5)
met1 = layout.layer(68, 20)

# Draw the child with no symmetry, so that a wrong turn or mirror shows
child = layout.create_cell("child")
child.shapes(poly).insert(db.Box(0, 0, 300, 1200))
child.shapes(li1).insert(db.Box(400, 100, 1000, 250))
child.shapes(li1).insert(db.Polygon([db.Point(*p) for p in
                                     [(0, 1400), (900, 1400), (900, 1600), (200, 1600), (200, 2000), (0, 2000)]]))
child.shapes(label).insert(db.Text("Z", db.Trans(db.Point(450, 175))))

# Draw the top's own shapes
top = layout.create_cell("top")
top.shapes(met1).insert(db.Box(-500, -500, 8000, -200))
top.shapes(li1).insert(db.Box(6000, 3000, 6001, 3800))
l_shape = [(-2000, 0), (-1000, 0), (-1000, 400), (-1600, 400), (-1600, 1500), (-2000, 1500)]
top.shapes(li1).insert(db.Polygon([db.Point(*p) for p in l_shape]))
u_shape = [(-3000, 2000), (-1500, 2000), (-1500, 3500), (-1800, 3500), (-1800, 2300),
           (-2700, 2300), (-2700, 3500), (-3000, 3500)]
top.shapes(met1).insert(db.Polygon([db.Point(*p) for p in u_shape]))
top.shapes(label).insert(db.Text("A", db.Trans(db.Point(-1800, 200))))

# Place the child turned 90 degrees and mirrored, and as a 2 x 3 array
top.insert(db.CellInstArray(child.cell_index(), db.Trans(1, True, db.Vector(-4000, 5000))))
top.insert(db.CellInstArray(child.cell_index(), db.Trans(2, False, db.Vector(3000, 2500)),
                            db.Vector(1500, 0), db.Vector(0, 2500), 2, 3))

layout.write(path)
print(f"reference: wrote {path} at {dbu} um")
