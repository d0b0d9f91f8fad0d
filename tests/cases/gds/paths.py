# Path library for the GDS reader

import random
import sys

import klayout.db as db

if len(sys.argv) != 2:
    sys.exit("usage: paths.py OUT.gds")
path = sys.argv[1]

layout = db.Layout()
layout.dbu = 0.001
li1 = layout.layer(67, 20)
met1 = layout.layer(68, 20)
met2 = layout.layer(69, 20)
met3 = layout.layer(70, 20)
met4 = layout.layer(71, 20)


def wire(cell, layer, points, width, begin=0, end=0):
    cell.shapes(layer).insert(db.Path([db.Point(*p) for p in points], width, begin, end, False))


# Draw the top's own paths, one kind of end or bend each
top = layout.create_cell("top")
wire(top, li1, [(0, 0), (1000, 0), (1000, 800)], 170)
wire(top, li1, [(2000, 0), (2000, 600), (2800, 600), (2800, 0)], 170)
wire(top, li1, [(4000, 0), (4600, 0), (4600, 500), (5200, 500)], 140, 70, 70)
wire(top, li1, [(0, 2000), (900, 2000), (900, 2600)], 200, 60, 130)
wire(top, li1, [(2000, 2000), (2800, 2000), (2800, 2700)], 200, -50, -120)
wire(top, li1, [(4000, 2000), (4000, 2900), (4700, 2900)], 100, 80, -30)
wire(top, li1, [(6000, 2000), (6000, 2900), (6700, 2900)], 100, -40, 90)
wire(top, li1, [(0, 4000), (800, 4000), (300, 4000)], 120)
wire(top, li1, [(2000, 4000), (2040, 4000), (2040, 4600)], 200)
wire(top, li1, [(4000, 4000), (4050, 4000), (4050, 4050), (4100, 4050), (4100, 4100)], 300)
wire(top, li1, [(0, 6000), (300, 6000)], 100, -200, -200)
wire(top, li1, [(2000, 6000), (2000, 6000), (2400, 6000), (2800, 6000), (2800, 6500)], 170)
wire(top, li1, [(4000, 6000), (4800, 6000)], 0)
wire(top, met4, [(0, 8000), (900, 8000), (900, 8500)], 0, 0, 0)

# Draw the child with no symmetry, so that a wrong turn or mirror shows
child = layout.create_cell("wire")
wire(child, met1, [(0, 0), (600, 0), (600, 900)], 140, 50, 120)
wire(child, met1, [(0, 400), (300, 400)], 100, 50, 50)
wire(child, met1, [(900, 0), (900, 300), (1200, 300)], 160)
top.insert(db.CellInstArray(child.cell_index(), db.Trans(1, True, db.Vector(-6000, 8000))))
top.insert(db.CellInstArray(child.cell_index(), db.Trans(2, False, db.Vector(9000, 9000)),
                            db.Vector(1800, 0), db.Vector(0, 1500), 2, 3))
top.insert(db.CellInstArray(child.cell_index(), db.Trans(3, False, db.Vector(-6000, 12000))))

# Draw seeded random paths with short segments, reversals and both extension signs
scatter = layout.create_cell("scatter")
rng = random.Random(130)
for index in range(120):
    layer = met2 if index % 2 else met3
    x, y = rng.randrange(0, 4000, 10), rng.randrange(0, 4000, 10)
    points = [(x, y)]
    horizontal = rng.random() < 0.5
    for _ in range(rng.randint(1, 5)):
        step = rng.choice([10, 30, 60, 150, 400]) * rng.choice([-1, 1])
        if rng.random() < 0.8:
            horizontal = not horizontal
        x, y = (x + step, y) if horizontal else (x, y + step)
        points.append((x, y))
    width = 2 * rng.randint(1, 150)
    kind = rng.choice(["flush", "half", "extended"])
    if kind == "flush":
        wire(scatter, layer, points, width)
    elif kind == "half":
        wire(scatter, layer, points, width, width // 2, width // 2)
    else:
        wire(scatter, layer, points, width, rng.randint(-200, 200), rng.randint(-200, 200))
top.insert(db.CellInstArray(scatter.cell_index(), db.Trans(3, True, db.Vector(0, 20000))))

layout.write(path)
print(f"paths: wrote {path}")
