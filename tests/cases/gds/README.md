# GDS reader cases

Inputs for `tests/gds.test`. No GDS is kept here. Apart from the built inv_1 and the kit's hd library, every GDS the test reads is written into its scratch folder when it runs, by the KLayout scripts below (run with `$PYTHON_EXE`, which must import `klayout.db`) or by Tcl `binary format` inside the test. If `PYTHON_EXE` is not set, the KLayout tests fail rather than skip.

| script | writes |
|---|---|
| `reference.py OUT.gds [DBU]` | the reference library (0.001 um unless a unit is given) |
| `paths.py OUT.gds` | the path library |
| `flatten.py IN.gds OUT.txt [TOP]` | KLayout's own flattening of a top cell: its layers, merged area per layer as rectangles, every placed rectangle, polygon and text, and every path with its point count and width |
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

## Path library

`paths.gds` holds only PATH elements, all of even width. The reader builds each path's outline as KLayout does and fills it by the non-zero winding rule, which is how KLayout merges an outline that crosses itself. At a turn, the two offset sides meet in a square corner. Where a path doubles back, the cap lies half the width past the vertex. A first or last leg shorter than half the width leaves a notch open beside the bend, as in KLayout, and is not filled as the union of the two legs.

The top cell `top` draws these paths on 67/20:

| points | width | ends |
|---|---|---|
| L (0 0, 1000 0, 1000 800) | 170 | flush (PATHTYPE 0) |
| U (2000 0, 2000 600, 2800 600, 2800 0) | 170 | flush |
| Z with two bends | 140 | half the width (PATHTYPE 2) |
| L | 200 | BGNEXTN 60, ENDEXTN 130 |
| L (2000 2000, 2800 2000, 2800 2700) | 200 | BGNEXTN -50, ENDEXTN -120 |
| two L paths | 100 | 80 and -30, then -40 and 90 |
| 0 4000, 800 4000, 300 4000 (doubles back) | 120 | flush |
| 2000 4000, 2040 4000, 2040 4600 (40-unit first leg) | 200 | flush |
| staircase of 50-unit steps | 300 | flush |
| 0 6000, 300 6000 | 100 | -200 at both ends, which overrun each other |
| a repeated point and a point on a straight run, then a bend | 170 | flush |
| a straight path | 0 | flush |

A zero-width L path is alone on 71/20. The child `wire` holds three paths on 68/20 (an L with extensions 50 and 120, a straight PATHTYPE 2 path and a flush L). It is placed turned 90 degrees and mirrored, as a 2 x 3 array turned 180 degrees, and turned 270 degrees. The child `scatter` holds 120 paths on 69/20 and 70/20, drawn from a seeded random generator with 1 to 5 legs of 10 to 400 units, widths of 2 to 300 units, and flush ends, half-width ends or extensions from -200 to 200. It is placed turned 270 degrees and mirrored.

| case | expected |
|---|---|
| every path KLayout reads | 13 on 67/20, 24 placed on 68/20, 60 on each of 69/20 and 70/20, 1 on 71/20 |
| every layer of `paths.gds` | the reader's rectangles cover exactly KLayout's merged area |
| the flush L | `{0 -85 1085 85}` and `{915 85 1085 800}`, a square outer corner |
| the 40-unit first leg | nothing in 1940 3900 2000 4100, in the reader and in KLayout |
| the L with extensions -50 and -120 | `{2050 1900 2900 2100}` and `{2700 2100 2900 2580}` |
| 71/20 | KLayout lists the layer with no area, and the reader gives no rectangle on it |

A zero-width path has no area in KLayout, whatever its extensions, so the reader gives it no rectangle. A zero-width path is not refused.

## Kit cell

The test reads `sky130_fd_sc_hd__ha_1` as the top of the kit's whole hd library (`sky130_fd_sc_hd.gds` under `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/`), which the reader parses in full. The cell is not copied into the repository. It holds two straight paths of width 480 on 68/20 and a flush path of width 170 on 67/20 with two bends.

| case | expected |
|---|---|
| paths that KLayout reads in the cell | `67/20 4 170`, `68/20 2 480` twice |
| layers, area and texts | the same as KLayout on every layer |

The tests fail if `PDK_ROOT` does not hold the library.

## Outline filling

| outline | expected |
|---|---|
| a square with a loop wound the other way across its edge | a hole where the windings cancel, and the loop's outer part filled |
| a figure eight | both lobes |
| a rectangle traced twice | the rectangle once |
| a flat outline | no rectangle |
| an outline with a slanted edge | refused |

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
| `path.gds` | KLayout | a straight path of width 170 reads as `{0 -85 2000 85}` |
| `path_negative.gds` | Tcl | width -170 reads as width 170 with flush ends, `{0 -85 1000 85}`, as in KLayout |
| `path_no_width.gds` | Tcl | no WIDTH or PATHTYPE reads as width 0, with no rectangle, as in KLayout |
| `path_begin_only.gds` | Tcl | PATHTYPE 4 with BGNEXTN 40 and no ENDEXTN reads as `{-40 -50 1000 50}`, as in KLayout |

## Files that fail

Each fails with `gds: FILE: MESSAGE`, where most messages end with the byte offset of the record.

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
| `magnified.gds` | KLayout | `magnification 2.0 is not read` |
| `angle45.gds` | KLayout | `reference turned by 45.0 degrees` |
| `two_tops.gds` | KLayout | `2 top structures (...), name the one to read`, naming both |
| `slanted_path.gds` | KLayout | `PATH on 67/20 in top has a segment from (1000 0) to (1500 500) that is not Manhattan` |
| `round_path.gds` | KLayout | `PATH on 67/20 in top has round ends (PATHTYPE 1), which are not read` |
| `odd_path.gds` | KLayout | `PATH on 67/20 in top has odd width 171, so its outline falls between database units` |
| `path_no_xy.gds` | Tcl | `PATH on 67/20 in top has no XY` |
| `path_one_point.gds` | Tcl | `PATH on 67/20 in top has too few points (2 coordinates)` |
| `path_one_place.gds` | Tcl | `PATH on 67/20 in top has every point at (5 5)` |
| `path_short_width.gds` | Tcl | `WIDTH record of 2 bytes, not 4` |
| `path_cut_xy.gds` | Tcl | `XY record of 12 bytes, not whole points` |
| `path_two_xy.gds` | Tcl | `second XY record in one element` |
| `path_no_layer.gds` | Tcl | `PATH element in top has no layer or datatype` |
| `path_type3.gds` | Tcl | `PATH on 67/20 in top has PATHTYPE 3, which GDSII does not define` |
| `path_flush_extension.gds` | Tcl | `PATH on 67/20 in top carries BGNEXTN with PATHTYPE 0, and only PATHTYPE 4 may` |
| `path_untyped_extension.gds` | Tcl | `PATH on 67/20 in top carries ENDEXTN with PATHTYPE 0, and only PATHTYPE 4 may` |
| `path_negative_half.gds` | Tcl | `PATH on 67/20 in top has PATHTYPE 2 with negative width -170` |

KLayout reads a path of width 171 with its edges rounded to 86 units from the spine, so the reader refuses every odd width rather than round it. KLayout applies BGNEXTN and ENDEXTN whatever the path type, although only PATHTYPE 4 carries them in GDSII, and it extends a PATHTYPE 2 path of negative width by minus half that width. The reader refuses both, because the two readings differ.

## Not covered

BOX and NODE elements, absolute magnification or angle flags in STRANS, layer numbers above 32767, references nested deeper than 64 levels, a structure defined twice and polygons that touch themselves are not tested here.
