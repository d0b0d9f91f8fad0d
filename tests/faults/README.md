# Planted flaws

Each file in this folder plants one deliberate flaw in a copy of the library, just past the
limit that it breaks, to show that the check aimed at it catches it. The first lines of every
file say that it is a deliberate test bug. A flaw with a `[[fault]]` entry in
`signoff/tilqa.toml` is planted by `signoff run signoff/tilqa.toml --only faults` in a copy of
the project, by its patch and then its build step, and the named check must fail there while it
passes on a clean copy.

| flaw | file | limit | planted | must fail |
|---|---|---|---|---|
| `grid_offgrid` | `grid_offgrid.py` | vertices on the 0.005 um manufacturing grid | one poly vertex of inv_1's GDS 0.001 um (one database unit) off the grid | `drc:inv_1` (rule x.1b, `poly_OFFGRID`) |
| `grid_width` | `grid_width.patch` | width a whole number of 0.46 um sites | inv_1 1.385 um wide, 0.005 um over 3 sites | `lef:inv_1/size` |
| `lef_pin` | `lef_pin.patch` | every LEF pin on its own net's metal | the RECT of inv_1's A moved 0.005 um | `lef:inv_1/pins` |
| `edges_keepout`, `edges_keepout_tilqa` | `edges_keepout.patch` | li1 at least 0.085 um (half of li.3) from a side edge | A's li1 0.080 um from inv_1's left edge | `abutment`, and Tilqa's edges check |
| `wells_overhang` | `wells_overhang.patch` | n-well exactly 0.19 um past each side edge | 0.185 um past inv_1's right edge | Tilqa's wells check |
| `pins_access` | `pins_access.patch` | 2 free track crossings for every signal pin | A left with 1, at x 0.23 and y 1.87 um | Tilqa's pins check |
| `taps_pitch` | `taps_pitch.patch` | every diffusion within 15.0 um (LU.2, LU.3) of a tap contact centre | taps 66 sites apart instead of 65, so diffusion halfway between them is 15.18 um away | Tilqa's taps check |
| `celem2k_old_keeper` | `celem2k_old_keeper.patch` | Y fall within 1.0 ns at every process corner | the first keeper, nfet L 0.69 um | `spec:celem2k_corners_y_fall` |
| `tgff_d_clk`, `tgff_d_clk_bench` | `tgff_d_clk.patch` | Q takes D at the rising edge of CLK | D and CLK of tgff_1 swapped in the schematic and the layout alike, with the pin order kept, so LVS still matches | `logic:tgff_1`, and `spec:tgff_flop_samples` |

An entry for one of Tilqa's own checks runs `tclsh tilqa/tilqa.tcl check --only CHECK` on the
copy, which must pass on the clean copy and fail on the flawed one with the line the entry names
(for example `FAIL wells inv_1`). The sign-off alone does not catch `wells_overhang` or
`pins_access`, because its drc, lvs, lef and abutment checks all pass on both.

## Build steps

Magic stores every coordinate on the 0.005 um grid, so no layout script can draw the off-grid
flaw. Its build step remakes inv_1 and moves the vertex in the built GDS with KLayout's Python
module:

    make build/gds/inv_1.gds && $PYTHON_EXE tests/faults/grid_offgrid.py build/gds/inv_1.gds

The script reads the file back and exits non-zero unless the moved vertex is in it and off the
grid. Note that moving one corner of a lone rectangle always leaves an acute corner, which the
kit deck's width rules report (li.1 on A's li1, for example). The script therefore moves the
corner where the lower half of A's poly contact pad meets the poly bar, and OFFGRID is then the
only error.

The patches that change inv_1's layout are built with

    make build/gds/inv_1.gds && cp build/lef/inv_1.lef lef/inv_1.lef

so that the committed LEF stays true of the flawed layout and only the aimed check fails. For
`wells_overhang` this also carries the narrower VPB n-well rectangle into the LEF.

To try a flaw by hand, apply it in a scratch clone with `patch -p1 < tests/faults/NAME.patch`
and run its build step there.

Note that `pins_access` counts only the crossings under A's li1. The crossing at y 1.53 um lies
0.025 um below it, so an access shape there would overlap the poly contact's li1 without being
under the pin.
