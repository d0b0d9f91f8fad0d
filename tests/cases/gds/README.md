# GDS reader cases

Inputs for `tests/gds.test`. No GDS is kept here. Apart from the built inv_1, every GDS the test reads is written into its scratch folder when it runs, by the KLayout scripts below (run with `$PYTHON_EXE`, which must import `klayout.db`) or by Tcl `binary format` inside the test. If `PYTHON_EXE` is not set, the KLayout tests fail rather than skip.

| script | writes |
|---|---|
| `reference.py OUT.gds [DBU]` | the reference library (0.001 um unless a unit is given) |
| `flatten.py IN.gds OUT.txt [TOP]` | KLayout's own flattening of a top cell: merged area per layer as rectangles, every placed rectangle, polygon and text |
| `unread.py OUTDIR` | the KLayout files of the refused and passed cases below |

## Reference library

The top cell `top` holds boxes on 67/20 and 68/20, a rectangle one unit wide (6000 3000 6001 3800 on 67/20), an L-shaped polygon on 67/20, a U-shaped polygon on 68/20 and the text `A` on 67/5 at (-1800, 200). It places `child` once turned 90 degrees and mirrored at (-4000, 5000), and as a 2 x 3 array turned 180 degrees. The child has no symmetry and carries its own text `Z`, so a wrong turn, mirror or array step moves a shape or a text away from where KLayout puts it.

| case | expected |
|---|---|
| every layer of `reference.gds` | the reader's rectangles cover exactly KLayout's merged area (`geom::same`) |
| texts on 67/5 | the same eight positions and strings as KLayout |
| `half.gds` | `reference.gds` written at 0.0005 um, which reads as 0.0005 |
| `build/gds/inv_1.gds` | same layers, texts and area as KLayout, and on every layer drawn only with rectangles, the same rectangles one for one |

The inv_1 tests read the built view, so you must run `make views` first. They fail if the file is missing.

## Polygon splitting

| case | expected |
|---|---|
| L, U and plain strip, with and without the closing point | the same rectangles both ways (2, 3 and 1 of them) |
| `0 0 1 0 1 500 0 500` | kept as `{0 0 1 500}` |

## Files that pass

| file | written by | expected |
|---|---|---|
| `padded.gds` | Tcl | zero bytes after ENDLIB up to 2048 bytes are passed over |
| `sized_label.gds` | KLayout | a text with a size (MAG on the TEXT) reads at (85, 500) |
| `two_tops.gds` with the name `right` | KLayout | the named top is read |

## Files that fail

Each fails with `gds: PATH: MESSAGE`, where most messages end with the byte offset of the record.

| file | written by | message |
|---|---|---|
| `nothing.gds` (absent) | | `missing file` |
| `empty.gds` | Tcl | `no ENDLIB record` |
| `cut.gds` | Tcl | `record of length 44 runs past the end of the file` |
| `header.gds` | Tcl | `record header cut short` |
| `unknown.gds` | Tcl | `unknown record type 99` |
| `no_endlib.gds` | Tcl | `no ENDLIB record` |
| `after_endlib.gds` | Tcl | `data after ENDLIB` |
| `ghost.gds` | Tcl | `top refers to ghost, which the file does not define` |
| `no_layer.gds` | Tcl | `BOUNDARY element has no layer` |
| `stray_endel.gds` | Tcl | `ENDEL without an element` |
| `no_endel.gds` | Tcl | `ENDSTR inside an element` |
| `two_elements.gds` | Tcl | `BOUNDARY inside another element` |
| `no_endstr.gds` | Tcl | `ENDLIB inside structure top` |
| `slanted.gds` | KLayout | `polygon edge from (0 800) to (1000 500) is not Manhattan` |
| `path.gds` | KLayout | `PATH elements are not read` |
| `magnified.gds` | KLayout | `magnification 2.0 is not read` |
| `angle45.gds` | KLayout | `reference turned by 45.0 degrees` |
| `two_tops.gds` | KLayout | `2 top structures (...), name the one to read`, naming both |

## Not covered

BOX and NODE elements, absolute magnification or angle flags in STRANS, layer numbers above 32767, references nested deeper than 64 levels, a structure defined twice and polygons that touch themselves are not tested here.
