# Valid GDS files holding what the reader refuses or must pass over

import os
import sys

import klayout.db as db

if len(sys.argv) != 2:
    sys.exit("usage: unread.py OUTDIR")
folder = sys.argv[1]


def library():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.layer(67, 20)


def child_in(layout, layer):
    child = layout.create_cell("child")
    child.shapes(layer).insert(db.Box(0, 0, 200, 400))
    return child


def write(layout, name):
    path = os.path.join(folder, name + ".gds")
    layout.write(path)
    print(f"unread: wrote {path}")


# Draw a polygon with one slanted edge
layout, li1 = library()
top = layout.create_cell("top")
top.shapes(li1).insert(db.Polygon([db.Point(0, 0), db.Point(1000, 0), db.Point(1000, 500), db.Point(0, 800)]))
write(layout, "slanted")

# Draw a wire as a PATH
layout, li1 = library()
top = layout.create_cell("top")
top.shapes(li1).insert(db.Path([db.Point(0, 0), db.Point(2000, 0)], 170))
write(layout, "path")

# Place a child at twice its size
layout, li1 = library()
child = child_in(layout, li1)
top = layout.create_cell("top")
top.insert(db.CellInstArray(child.cell_index(), db.ICplxTrans(2.0, 0.0, False, 1000, 0)))
write(layout, "magnified")

# Place a child turned by 45 degrees
layout, li1 = library()
child = child_in(layout, li1)
top = layout.create_cell("top")
top.insert(db.CellInstArray(child.cell_index(), db.ICplxTrans(1.0, 45.0, False, 1000, 0)))
write(layout, "angle45")

# Leave two cells that nothing places
layout, li1 = library()
layout.create_cell("left").shapes(li1).insert(db.Box(0, 0, 100, 100))
layout.create_cell("right").shapes(li1).insert(db.Box(200, 0, 300, 100))
write(layout, "two_tops")

# Give a label a size, which KLayout writes as MAG on the TEXT
layout, li1 = library()
label = layout.layer(67, 5)
top = layout.create_cell("top")
top.shapes(li1).insert(db.Box(0, 0, 170, 1000))
text = db.Text("A", db.Trans(db.Point(85, 500)))
text.size = 50
top.shapes(label).insert(text)
write(layout, "sized_label")

# Draw a path with one slanted segment
layout, li1 = library()
top = layout.create_cell("top")
top.shapes(li1).insert(db.Path([db.Point(0, 0), db.Point(1000, 0), db.Point(1500, 500)], 170))
write(layout, "slanted_path")

# Draw a path with round ends, which KLayout writes as PATHTYPE 1
layout, li1 = library()
top = layout.create_cell("top")
top.shapes(li1).insert(db.Path([db.Point(0, 0), db.Point(2000, 0)], 170, 85, 85, True))
write(layout, "round_path")

# Draw a path of odd width, whose edges fall half a unit off the grid
layout, li1 = library()
top = layout.create_cell("top")
top.shapes(li1).insert(db.Path([db.Point(0, 0), db.Point(2000, 0)], 171))
write(layout, "odd_path")
