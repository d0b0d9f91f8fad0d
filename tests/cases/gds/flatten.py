# KLayout's own flattening of a GDS top cell

import sys

import klayout.db as db

if len(sys.argv) not in (3, 4):
    sys.exit("usage: flatten.py IN.gds OUT.txt [TOP]")
source, target = sys.argv[1], sys.argv[2]

layout = db.Layout()
layout.read(source)
top = layout.cell(sys.argv[3]) if len(sys.argv) == 4 else layout.top_cell()

with open(target, "w") as out:
    out.write(f"dbu {layout.dbu:.9g}\n")
    out.write(f"top {top.name}\n")
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        name = f"{info.layer}/{info.datatype}"
        out.write(f"layer {name}\n")

        # Write the merged area as rectangles
        region = db.Region(top.begin_shapes_rec(index))
        for piece in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
            if not piece.is_box():
                sys.exit(f"flatten: {name} piece {piece} is not a rectangle")
            box = piece.bbox()
            out.write(f"area {name} {box.left} {box.bottom} {box.right} {box.top}\n")

        # Write every placed shape as drawn, with paths by their points and width
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                out.write(f"text {name} {text.x} {text.y} {text.string}\n")
            elif shape.is_path():
                out.write(f"path {name} {shape.path.num_points()} {shape.path.width}\n")
            elif shape.is_box() or (shape.is_polygon() and shape.polygon.is_box()):
                box = shape.bbox().transformed(shapes.trans())
                out.write(f"box {name} {box.left} {box.bottom} {box.right} {box.top}\n")
            else:
                out.write(f"polygon {name} {shape.polygon.num_points()}\n")
            shapes.next()
print(f"flatten: wrote {target} from {source} ({top.name})")
