# Tilqa

Tilqa is a quality kit for standard-cell libraries on SKY130, written in Tcl for tclsh and Magic's
batch mode. It is proved on a small soft-error-hardened library drawn on its own 12-track
template, the `tilqa12t` site of 0.46 by 4.08 um. Every cell is built from source: an xschem
schematic, a Magic Tcl layout script on the shared template, and a Verilog model.

## Setting up

You need a machine with the SKY130 PDK under `$PDK_ROOT` (sky130A) and these tools on the path:
Magic, Netgen, KLayout, xschem, ngspice, OpenROAD, Yosys, Icarus Verilog, Tcl 8.6 and GNU make. `PYTHON_EXE` must name a Python
with KLayout's `klayout` module, which the GDS tests and the off-grid flaw use. The project also needs `signoff`,
the installed sign-off command, which judges the library from outside. Its last line is the
verdict, and only `SIGNOFF PASS` means that the library is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`.

On a fresh machine, this builds every view, runs Tilqa's own checks and the sign-off, and writes
the Tilqa report (`doc/report.md`):

    make check

This runs the unit tests and then everything that `make check` runs, which is what CI runs:

    make test

`.ci/run` installs what the build needs from Debian's packages (tcllib among them, for JSON),
runs `make test`, prints the pending list and ends with a line `N passed, N failed`.

## The library

| cell | function | sites | kit cell it is set beside |
|---|---|---|---|
| inv_1 | Y = !A | 3 | sky130_fd_sc_hd__inv_1 |
| maj3_1 | X = majority of A, B and C (the voter) | 7 | sky130_fd_sc_hd__maj3_1 |
| celem2k_1 | two-input C-element with weak keeper, Y = A when A = B, held otherwise | 7 | none |
| buf_2 | X = A, with twice inv_1's output widths | 4 | sky130_fd_sc_hd__buf_2 |
| tgff_1 | D flip-flop on the rising edge of CLK, transmission-gate master and slave latches, Q = IQ | 14 | sky130_fd_sc_hd__dfxtp_1 |
| conb_1 | HI = 1 and LO = 0, each driven through a transistor of a cross-coupled pair | 3 | sky130_fd_sc_hd__conb_1 |
| tap_1 | n-well tap to VPWR and substrate tap to VGND, also the end cap | 1 | sky130_fd_sc_hd__tapvpwrvgnd_1 |
| fill_1, fill_2 | rails and wells only | 1, 2 | sky130_fd_sc_hd__fill_1, fill_2 |

Logic cells carry no taps. Their ports are the signals, then VPWR, VGND, VPB (on the n-well) and
VNB (on the p-well). tgff_1 buffers its own clock, so CLK drives one gate pair, and its latch
nodes keep their schematic names (m and mb in the master, sb and s in the slave) through
extraction. It is one site over its budget of 13, for the reason that `signoff/pending` gives. The template, with every value and its reason, is described in
`doc/template.md`.

The logic cells are characterised at the typical corner (`liberty/tilqa_tt_025C_1v80.lib`,
tt, 1.8 V, 25 °C) and the slow one (`liberty/tilqa_ss_100C_1v60.lib`, ss, 1.6 V, 100 °C), and
`verilog/` holds their models with delays. `doc/compare.md` sets each of them beside its kit
cell. The release-1 cells are drawn with standard-threshold pfets, so they are faster than the
kit's cells and leak 24 to 55 times as much at tt.

## Building

`make` runs these steps, each from what the one before wrote:

1. `cells/netlist.sh` netlists each schematic with xschem into `build/schem/`.
2. `draw/build.tcl` runs each layout script in Magic and writes `build/mag/`, `build/gds/` and
   `build/lef/`. Set `TILQA_DRC=1` to also print Magic's own DRC of the cell.
3. `tilqa/site_lef.tcl` writes the site LEF, and `tilqa/template_doc.tcl` the template page.
4. `signoff extract` writes each cell's netlist with parasitics into `build/extracted/`.
5. `char/char.tcl` characterises every cell with an arc description at each sign-off corner, and
   writes `build/liberty/` and the Verilog models in `build/verilog/`.
6. `block/block.tcl`, `block/flow.tcl` and `block/merge.py` generate, place and route the
   release-1 block and write `build/block/` (see The release-1 block below).
7. `char/datasheet.tcl` writes each cell's datasheet and layout picture into `build/doc/cells/`.
8. `tilqa/tilqa.tcl check` runs Tilqa's own row checks on the built GDS and LEF files.
9. `signoff run signoff/tilqa.toml` judges the built library and the block.
10. `tilqa/tilqa.tcl report` writes `doc/report.md` from both results.

The implant bands and patches and the areaid.standardc marker are mask hints (the cell
properties `MASKHINTS_NSDM`, `MASKHINTS_PSDM` and `MASKHINTS_STDCELL`). Magic 8.3.629 reads
uninitialised memory when its `property` command parses such a value (valgrind reports it in
`CmdDoProperty`), and it then keeps only some of the rectangles, depending on the environment.
A fresh build with an empty HOME wrote tap_1 without its nsdm patch and its psdm strip that way.
`draw::hint` therefore only collects the rectangles, and `draw::end` saves the cell, writes the
hints into the saved `.mag` file and reads the cell back before it writes the GDS and the LEF,
because Magic's file reader parses the same text correctly. The `.mag` files in `build/mag/`
hold the hints. `tests/draw.test` draws a cell with three hint rectangles on one layer, and
tap_1, in three environments and reads every rectangle back from the GDS.

The LEF files in `lef/`, the Liberty files in `liberty/`, the Verilog models in `verilog/`,
`doc/template.md` and the datasheets in `doc/cells/` are committed copies of generated views. After a change that moves them, run
`make update-views` and commit the result. Sign-off compares the committed files with the ones
it has just built, and allows Liberty figures to differ by 1 % or 0.5 ps.

## The release-1 block

The block proves that the template routes. It is an array of voted bits: each slice votes three
inputs in maj3_1, fans the vote out through buf_2 and delays it through three inv_1, and two
celem2k_1 filter the vote and its complement against their delayed copies. A tgff_1 then
registers the filtered vote on the rising edge of `clk`, so `y` follows the vote one clock later,
while `yn` is not registered. Tied slices take their third input from conb_1, so they vote two
inputs against a constant and form an OR or an AND. The default block has 48 voted bits and 4
tied slices.

| port | width | meaning |
|---|---|---|
| `clk` | 1 | the clock of every tgff_1 |
| `a`, `b`, `c` | 48 | the three copies of each bit |
| `y` | 52 | the vote of each slice, registered (bits 48 to 51 are a OR b and a AND b of bits 0 to 3, alternately) |
| `yn` | 52 | the complement of the vote, not registered |

| cell | instances |
|---|---|
| maj3_1 | 52 |
| buf_2 | 52 |
| inv_1 | 156 |
| celem2k_1 | 104 |
| conb_1 | 4 |
| tgff_1 | 52 |

`block/block.tcl` writes the structural Verilog and an SDC (a 5 ns clock on `clk` with 1 ns
of input and output delay on the other ports, inputs driven by buf_2 and 5 fF on each output). It reads the cells'
LEF views first, and stops with an error that names the cell when the library lacks a cell the
block asks for, or a pin that the block wires. The cell of each role can be changed for a trial:

    tclsh block/block.tcl --bits 8 --ties 2 --voter maj3_1 OUT.v OUT.sdc build/lef/*.lef

`block/flow.tcl` runs in OpenROAD with the kit's tech LEF, the `tilqa12t` site and the built cell
LEF views. The core is square at 55 % utilisation, placed 10.12 um (22 sites) and 12.24 um (3
rows) inside the die so that the routing tracks cross the cells' pins as the template draws
them. tap_1 is inserted as the tap and the end cap. `tapcell` staggers the taps of neighbouring
rows, so its distance is half the template's in-row pitch (65 sites, 29.9 um), and the script
measures the widest spacing of neighbouring taps in each row and stops when it exceeds the
pitch. The power grid follows the met1 rails, with met4 and met5 straps. Placement is followed
by fill_2 and fill_1 as fillers, and routing uses met1 to met5 with the seed 42. No clock tree
is built, and `clk` is routed as an ordinary net to its 52 flops. The committed typical
Liberty serves only the timing report in the log, which leaves out the paths through a cell that
has no Liberty yet (OpenROAD warns with ORD-2011). `block/merge.py` then replaces each
cell's abstract in the routed DEF with the cell's built GDS in KLayout, and stops when a placed
cell has no GDS.

`make block` writes `build/block/block.odb`, `block.def` and `block.gds`, and the flow's log is
`build/log/block.flow.log`. `signoff`'s routed check (the `[routed]` entry of
`signoff/tilqa.toml`) requires every row cell in the block as now drawn, Magic's and KLayout's
DRC with no violation, and LVS. It does not judge the block's timing, antennas or density.

KLayout draws the routed block into `doc/block.png` with the same script as the datasheets'
pictures, 600 pixels wide, and the sign-off's rebuilt check compares it with a fresh build.

## Datasheets

Each drawn cell has a datasheet, `doc/cells/CELL.md`, with a picture of its layout beside it
(`doc/cells/CELL.png`). The sheet gives the cell's function, its pins with their direction and
`USE` from the committed LEF and their input capacitance at tt, and its width in sites and its
area beside the kit cell's. For a logic cell it then gives, at tt and ss, the delay, output slew
and internal energy of the rising and the falling output and the leakage, each beside the kit
cell's figure from the kit's own Liberty at the same corner.

| figure | source |
|---|---|
| function | the Liberty `function` or `state_function` and `statetable`, which must agree with the cell's arc description |
| pins | the committed LEF, and the Liberty `capacitance` of each input at tt |
| size | the LEF SIZE, in sites of the width that `lef/tilqa12t.lef` gives, and the kit cell's area from the kit's LEF |
| delay, slew, energy | `cell_rise` or `cell_fall`, the matching transition table, and the `rise_power` or `fall_power` of the same related pin and condition, interpolated bilinearly |
| leakage | the Liberty `cell_leakage_power`, or the mean of the `leakage_power` groups where a cell has none, as the sheet states |
| clock-to-Q, setup, hold, pulse width (flops) | the `rising_edge` tables of the output, the `setup_rising` and `hold_rising` constraint tables of the data pin and the `min_pulse_width` tables of the clock, interpolated over clock slew and load or over clock slew and data slew |

The project's figures come from `liberty/tilqa_tt_025C_1v80.lib` and
`liberty/tilqa_ss_100C_1v60.lib`, which the characteriser wrote, and the kit's from
sky130_fd_sc_hd__tt_025C_1v80 and sky130_fd_sc_hd__ss_100C_1v60. Every figure of a cell is read
at one point, the middle of the kit cell's first `cell_rise` table at tt, which is also the point
of `doc/compare.md`. celem2k_1 has no counterpart and is read at the point of
sky130_fd_sc_hd__inv_1. A point outside a table is an error, never an extrapolation. Where more
than one arc reaches an output edge, the slowest arc at the point is given and named. conb_1 has
no input, so only its leakage is given. A flip-flop's clock-to-Q is read at the middle of the
kit flop's `cell_rise` table, and its setup, hold and pulse widths at the middle of the kit flop's
setup table (0.5 ns of clock and data slew). tap_1, fill_1 and fill_2 have no Liberty, and their
sheets say so.

The kit's internal power tables grow with the load by about half of C·VDD² on a rising output and
fall by as much on a falling one, while the project's leave the load's energy out. The energies
of the two libraries are therefore not alike, and the sheets say so.

The sheets are written from the committed LEF and Liberty views. `make datasheets` writes them
into `build/doc/cells/`, and `make update-views` copies them into `doc/cells/`. The sign-off's
rebuilt check compares the committed Markdown and PNG files byte for byte with a fresh build, so a
sheet that no longer matches its views fails. To write some sheets alone:

    tclsh char/datasheet.tcl inv_1 maj3_1

KLayout draws each picture in batch from the built GDS with the kit's layer properties, 400
pixels wide and as high as the cell's proportions need. The script takes any GDS and top cell:

    klayout -zz -r draw/png.py -rd gds=build/gds/inv_1.gds -rd cell=inv_1 -rd png=inv_1.png -rd width=400

Two runs on the same machine write the same bytes, because the file holds no time stamp, only the
cell's name and the drawn box. Another KLayout version may draw different bytes, and you then run
`make update-views` again.

## Row checks

The template promises that any two cells abut, route and tap correctly if each keeps its side
of the contract. `signoff` judges most of that from outside (DRC of every cell, every abutted
pair in both flips, and LEF against layout), and Tilqa checks the rest of the contract, one cell
at a time, so that a new variant can be judged before it is placed beside the library.

| row check | part judged by `signoff` | Tilqa's own check | method |
|---|---|---|---|
| grid | drc (the kit deck's off-grid rules), lef (width a whole number of sites) | grid | every label of a judged pin lies on a track crossing, on the template's pin layer (li1) |
| wells and taps | drc (LU.2, LU.3, nwell.4 with tap_1 beside the cell), routed | wells | within each side edge's keep-out strip, n-well, nsdm and psdm are exactly the class profile's shapes |
| | | taps | with taps at the template's pitch, every diffusion of every cell, placed at every site between two taps, lies within the kit's latch-up reach of a tap contact centre, measured as Magic grows it (the larger of the x and y offsets) |
| abutment | abutment | edges | no shape on a layer with a spacing rule lies within half that rule of a side edge, the profile's met1 and li1 rails are drawn over the whole width, and the areaid.standardc marker covers exactly the cell. Layers with no rule across an edge are named as not judged, and a shape or label on any other layer fails |
| pin access | none | pins | in Magic, the template's access shape (an mcon with a 0.37 by 0.23 um met1 pad) is placed on each track crossing under a judged pin whose li1 encloses the mcon by the kit's rule, and the crossing is free when Magic's DRC finds no new error there and the pad touches no met1 of another net; each judged pin needs the template's count of free crossings |
| LEF against layout | lef | none | |

Every check fails a cell whose LEF SITE is not the template's site, whose height is not one row
or whose width is not a whole number of sites, with both values in the reason, and the other cells
are still judged.

The grid and pins checks judge every LEF pin except those with `USE POWER` or `USE GROUND`,
which are the supplies and the wells. A pin of `USE SIGNAL`, `CLOCK`, `ANALOG`, `SCAN` or
`TIEOFF` is judged, and so is a pin with no `USE`, which LEF reads as `SIGNAL`. Any other value
gives an error for the cell. Both results list the judged pins and those left out, each with its
`USE`. A crossing counts for the pins check only where the pin's li1 covers the mcon grown by the
kit's li1 enclosure of mcon, which Tilqa reads from the `contact mcon` line of the wiring section
in Magic's tech file (0 um in sky130A, so the contact must lie wholly on the pin). A crossing on
the pin's outline therefore never counts. `draw::pin` labels a pin only on a crossing that meets
the same rule, and its optional last argument (`signal`, `clock` or `analog`) sets the pin's
`USE`.

The keep-out of each layer, the profiles of logic and tap cells, the access shape, the tap pitch
and the layers not judged at the edges are all template values, listed with their reasons in
`doc/template.md`. Tilqa reads the GDS that Magic writes, because that is the view DRC judges and
the only one holding the implants that Magic generates, and it reads the kit's GDS layer numbers
from Magic's tech file. Its GDS reader takes boundaries, boxes and Manhattan paths with flush,
half-width or given end extensions (PATHTYPE 0, 2 and 4), so it also reads the kit's own cells.
It stops with an error on anything it cannot turn into exact rectangles, such as a slanted edge,
a round path end or a path of odd width, whose edges would fall between database units.

To check the built library, or a few cells alone against the library's tap cell:

    tclsh tilqa/tilqa.tcl check
    tclsh tilqa/tilqa.tcl check --only wells,edges build/gds/inv_1.gds build/lef/inv_1.lef

| option | default | meaning |
|---|---|---|
| `--template FILE` | `tilqa/template.tcl` | the template to judge against, which may lie beside the library it describes |
| `--only LIST` | every check | a comma-separated subset of wells, edges, taps, pins and grid |
| `--tap GDS LEF` | none | the row's tap cell for the taps check; without it, the one tap cell among the files, or `build/gds/tap_1.gds` when there is none, and more than one is an error |
| `--results FILE` | `build/tilqa/results.json` | where the results are written |

Each result is printed as it is found, as `PASS`, `FAIL` or `ERROR` with the check, the cell and
the reason. The command exits with 1 when any check fails or cannot run, and with 2 when its
arguments, the template or the kit cannot be read. `tclsh tilqa/tilqa.tcl report` then merges
`build/tilqa/results.json` with the sign-off's `build/signoff/tilqa/report.json` into
`doc/report.md`, which names the run it came from, gives each row check's result, the planted
flaw caught for it, the abutment junctions laid against the library's full count, and what did
not run. It fails when either file is missing or lacks a section.

### Planted flaws

Each row check has a copy of the library with one flaw just past its limit, and `signoff`'s
faults check requires the check it aims at to fail on that copy while passing on the clean one.
The flaws are in `tests/faults/`, listed in its README, and each is a `[[fault]]` entry in
`signoff/tilqa.toml`.

## Characterisation

The characteriser drives ngspice on the netlist that `signoff extract` writes, with the models
of the kit's combined library, so that it simulates exactly what the sign-off simulates again.
Each cell has a short arc description beside its schematic:

| line | meaning |
|---|---|
| `input A B` | the input pins, in any order |
| `output Y {!A}` | an output and its Liberty function |
| `state IQ {A B} {L L : - : L, H H : - : H, L H : - : N, H L : - : N}` | a state node with its Liberty state table; an output's function may then read `IQ` |
| `drive 2` | multiplies the table's loads, for a stronger output stage |
| `flop IQ IQ_N clock CLK edge rise data D next D` | a flip-flop: its state node and the node's inverse, the clock pin and its active edge (`rise` or `fall`), the data pin and the Liberty `next_state`; an output's function may then read `IQ` |
| `storage master m !mb` | the nodes of one latch by their schematic names, `!` marking a node that holds the inverse; a flop names its `master` and `slave` latches |

From the description alone, the characteriser finds every input edge that moves an output and
the side states in which it does. Combinational arcs carry the slowest side state at each table
point, together with that state's slew and energy. Arcs through a state node carry a `when`
condition on the other inputs, and the input steps that set the state before each measured
edge are found by a search over single-input changes.

It writes one deck for each cell, corner and input, which steps through the 25 table points in
a `.control` loop, and one deck that takes the operating point of every leakage state. The
decks run in parallel (`--jobs`, by default `nproc`), each in its own folder under `build/char/`
with its log.

| figure | method |
|---|---|
| delay, output slew | 5 by 5 tables over input slew (0.01 to 1.5 ns) and load (0.5 to 120 fF for a drive of 1), 50 % in to 50 % out, slew from 20 to 80 % |
| input ramp | straight, its 20 to 80 % time equal to the slew, as the Liberty header states |
| internal energy | supply charge over the step, less leakage and less the load's C·VDD² on a rising output |
| pin capacitance | charge drawn from the input source over the step, at the table's middle point, the larger over the side states |
| leakage | supply current at the operating point of each input state, with a held state's output steered by `.nodeset` |

A point whose output ends more than 2 % of the supply away from its rail stops the run, as does
any error in an ngspice log. The Verilog model of each cell is its behaviour from `cells/` with
a `specify` block, whose delays are the middle values of the typical corner's tables (a flop's setup
and hold are taken at 0.15 ns of both slews, a point of both of its tables). To
characterise some cells or corners while working:

    tclsh char/char.tcl --corners tt --jobs 4 inv_1 maj3_1

### Flip-flops

A flop has its own decks at each corner: one for clock-to-Q, one for setup at each clock slew of
its table, one for hold at each clock slew of its table, one for the pulse widths, and the leakage
deck. The setup, hold and pulse decks search inside ngspice, so each runs as one process. A search starts from the cell holding
the old value (set by `.nodeset` on the storage nodes), moves one data or clock edge with `alter`
and bisects for as many steps as narrow the first bracket to 1 ps. A seeded bracket that misses
its boundary is doubled up to four times before the search fails, and each doubling leaves the
search's end twice as coarse (51 of tgff_1's 600 setup and hold searches in the characterisation
of commit a825e89 ended between 1 and 2 ps wide).

| figure | method |
|---|---|
| clock-to-Q, output slew | 5 by 5 tables over clock slew and load, for Q rising and falling, from 50 % of CLK |
| setup and hold | tables over clock slew (Liberty `index_1`) and data slew (`index_2`) at the points below, for rising and falling D; the value is where clock-to-Q is pushed out by 10 % over a reference run with the data edges far away, with Q at its new rail at the end of the run, and the middle load on Q, raised by a guard of 3 ps |
| minimum pulse width | a table over clock slew at the points below, high and low pulse, the larger over both Q edges, at the same 10 % push-out; at slow slews even a pulse that holds the rail for only 1 ps captures, and the table then gives that least width, the full ramp plus 1 ps |
| internal energy | on Q, per clock edge that moves Q (less leakage and the load's C·VDD²); on CLK, per clock edge that leaves Q alone; on D, per data edge with the master open |
| pin capacitance | charge drawn from the pin's source over its steps at the middle point, the larger over the steps of each edge |
| leakage | each input state with each stored value, eight states for tgff_1 |

The constraint tables have these index points, in ns:

| table | clock slew (`index_1`) | data slew (`index_2`) |
|---|---|---|
| setup | 0.01, 0.04, 0.15, 0.5, 1.5 | 0.01, 0.04, 0.07, 0.1, 0.15, 0.2, 0.27, 0.35, 0.5, 0.6, 0.7, 0.9, 1.1, 1.3, 1.5 |
| hold | 0.01, 0.04, 0.07, 0.1, 0.15, 0.2, 0.27, 0.35, 0.5, 0.6, 0.7, 0.9, 1.1, 1.3, 1.5 | 0.01, 0.04, 0.15, 0.5, 1.5 |
| minimum pulse width | 0.01, 0.15, 1.5 | |

Setup grows with data slew, and hold with clock slew, along a curve that lies well above the
straight line between the delay tables' slews, so a timer that reads those tables between their
points would pass a flop that fails. Each table therefore has the finer points along the axis on
which it bends and the delay tables' five slews along the other, where the curve lies below the
straight line and the reading is pessimistic. The guard covers what the finer points leave: a
reading between them still lies up to 3 ps under ngspice, and at slow clock edges tgff_1 misses D
less than 2 ps under the push-out separation. `benches/tgff_liberty.tcl` holds the shipped tables
to this (see Benches).

The first data slew of each setup and hold deck is searched across a wide bracket, and each
following one is seeded from its neighbour with a bracket of 30 ps either side plus a tenth of
the change in data ramp. Setup and hold of one Q edge share its reference run where a deck
searches both, as the kit comparison's decks do. A deck whose Q never reaches the value it
should capture stops the characteriser with an error that names the cell.

`make kitchar` runs the same code on the kit's sky130_fd_sc_hd__dfxtp_1, extracted by
`signoff extract`, at the kit's own table points at tt, and writes `build/doc/kitchar.md`, which
sets the figures beside the kit's Liberty. The script fails when a clock-to-Q ratio lies outside
0.7 to 1.4, or a setup or hold at the middle point is more than 30 % and more than 100 ps away
from the kit's, because either names a fault of the method.

## Sign-off and open items

`signoff/tilqa.toml` configures the sign-off and includes `signoff/tilqa.limits.toml`, a locked
copy of the specification's limits. `signoff/pending` lists, one row each, every figure that is
not met yet and every cell, check, fault and study of the brief that is not built yet, with its
reason. Sign-off prints those rows and still runs their checks. The list is empty only when the
library is complete, and no release is made while it holds a row.

## Benches

A ratioed circuit is judged at every process corner, because one stack can be weakest against
its keeper at a corner that the sign-off corners (tt and ss) never reach. celem2k_1 has two
benches, both run by `signoff run` on the netlist that `signoff extract` writes.

| bench | kind | conditions | figures |
|---|---|---|---|
| `benches/celem2k_keeper.sp` | deck | tt and ss, at -40, 25 and 100 °C and 1.6 and 1.95 V; the hold rows also over 30 mismatch samples at tt, 1.6 V, -40 and 100 °C | Y rise and fall after the last input, stored levels as a share of the supply |
| `benches/celem2k_corners.tcl` | command | the kit's tt, ss, ff, sf and fs sections, each at -40, 25 and 100 °C and 1.6 and 1.95 V | the same figures over a walk through every state and input change, and the steps whose Y is not within 10 % of the expected rail |

The command bench reads each process section of `libs.tech/combined/sky130.lib.spice` itself,
because a configured sf or fs corner would ask for Liberty there for every cell. `signoff` calls
it once for each of its own corners, so its figures are printed twice. To run it alone on a
netlist:

    SIGNOFF_NETLIST=build/schem/celem2k_1.spice SIGNOFF_DIR=build/corners tclsh benches/celem2k_corners.tcl

The fault `celem2k_old_keeper` (`tests/faults/celem2k_old_keeper.patch`) puts back the first
keeper (nfet L 0.69 um at 6 sites), which never lets Y fall at sf, -40 °C and 1.6 V, and
`signoff`'s faults check requires the corner bench to fail on it.

Every latch's feedback is run at every process corner too, even where it is closed through a
clocked gate and not ratioed. The flip-flop tgff_1 has two benches of the same kinds, which
share one timing pattern: 20 rising clock edges at a 10 ns period, a bit of D for each edge
(single bits, runs of three and five, and both Q edges after each run), and D pulsing to the
other level and back in 6 low and 7 high clock phases, each edge of a pulse at least 2 ns from
a rising clock edge. The clock and D ramps last 100 ps and Q carries 5 fF.

| bench | kind | conditions | figures |
|---|---|---|---|
| `benches/tgff_flop.sp` | deck | tt and ss, at -40, 25 and 100 °C and 1.6 and 1.95 V | `wrong_samples`, the edges after which Q, sampled 0.1 ns before the next rising edge, is not within 10 % of the supply of the bit; `q_excursion_ratio`, the largest distance of Q from its rail from 2 ns after each edge to the next, as a share of the supply |
| `benches/tgff_corners.tcl` | command | the kit's tt, ss, ff, sf and fs sections, each at -40, 25 and 100 °C and 1.6 and 1.95 V | the same figures from the waveform of each condition, and the slowest clock-to-Q in its progress lines |

The deck is written by the command, so that both run the same pattern. After a change to the
pattern you write it again and commit it (`tests/flop.test` compares the two):

    tclsh benches/tgff_corners.tcl --deck benches/tgff_flop.sp
    SIGNOFF_NETLIST=build/schem/tgff_1.spice SIGNOFF_DIR=build/tgff_corners tclsh benches/tgff_corners.tcl

`benches/bench.tcl` holds what both command benches share: the waveform reader, crossings, the
sweep of temperatures and supplies, and the run of one process. A copy of the tgff_1 schematic
netlist with D and CLK swapped on every device gives 9 wrong samples of 20 and a Q excursion of
1.03 at tt, 25 °C and 1.8 V, and `tests/flop.test` requires wrong samples there.

A timer reads a flop's setup and hold tables between their points too, so `benches/tgff_liberty.tcl`
judges the shipped tables of tgff_1 there. `signoff` runs it at tt and ss on the netlist that
`signoff extract` writes, against the committed Liberty of that corner. For each table it takes
the geometric midpoint of every pair of neighbouring index points, in either slew with the other
at an index point and in both, and the point at 0.5 ns of both slews, which the datasheets read.
At each point and for both D edges it places the moving data edge exactly at the table's bilinear
reading, with 8 fF on Q, and where clock-to-Q is then pushed out by more than the characteriser's
10 %, it searches upwards by the same criterion to 0.25 ps.

| figure | meaning | limit |
|---|---|---|
| `shortfall_units` | the worst amount by which a reading lies under ngspice's figure, in units of 5 % of that figure or 2 ps, whichever is larger; a reading that passes counts as none | at most 1 |
| `misses` | placements after which Q, once settled, does not hold the value that D held at the clock edge | 0 |

To run it alone on a netlist, give it the corner as `signoff` does, for example with the header
that `signoff sim signoff/tilqa.toml tgff_liberty` leaves in its run folder:

    SIGNOFF_NETLIST=build/extracted/tgff_1.spice SIGNOFF_DIR=build/between SIGNOFF_CORNER=tt \
      SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=25 SIGNOFF_HEADER=HEADER.spice \
      tclsh benches/tgff_liberty.tcl --liberty liberty/tilqa_tt_025C_1v80.lib

The cells with no logic (tap_1, fill_1 and fill_2) have no Liberty. `benches/rails.sp` stands in
for their logic and arcs checks: it ramps each cell's supply and reports the capacitance the cell
adds between VPWR and VGND (at most 1 fF) and the current between them once the supply is steady
(at most 1 pA, where one stray transistor would draw tens of pA).

tap_1 ties its wells to VPWR and VGND through its own taps, so its figures include them. The bench
places the VPB and VNB ports of fill_1 and fill_2 on the rails as a row does, but in the netlists
that `signoff extract` writes for these cells the ports are joined to nothing, and the wells are
inner nodes (`vpb_` and `vnb_`) held to ground through 1e15 Ω. This is a fault of the command, not
of the drawing or the schematic. Magic's own extraction of the same GDS makes VPB the n-well node
and VNB the substrate node, and the kit's `sky130_fd_sc_hd__fill_1` comes out of `signoff extract`
with the same floating wells. The fill figures therefore hold the rails and the coupling of the
floating wells between them, and the wells on the rails are not part of the bench. The item
stays open on the pending list, and `tests/wellports.test` stands in for it: it extracts fill_1,
fill_2 and inv_1 with Magic and requires the VPB port to be the n-well node and VNB the
substrate node (`tilqa/wellports.tcl`).

`benches/compare.tcl` sets each logic cell beside its kit cell and writes `doc/compare.md`. It
is not a sign-off bench, and CI does not run it. You run it with `make compare`. The pairs are
listed in one table at the top of the script, and a new cell needs only its row. The flip-flop
tgff_1 is set beside sky130_fd_sc_hd__dfxtp_1 in a deck of its own, which times clock-to-Q,
searches setup and hold by bisection, and takes the pin capacitances, the energy per cycle at two
data activities and the leakage in every state. Its leakage operating points are steered by
nodesets on each cell's storage nodes, which the script lists by name. `make compare` runs `make kitchar` first, and when
`build/doc/kitchar.md` exists, the page ends with it as written, and otherwise the page says that
the section was not written and the script prints a warning. It also warns, and the page says so,
when tgff_1 has no LEF or its netlist in `build/extracted/` is the schematic netlist.

## Tests

Unit tests use tcltest and live in `tests/`, and `tclsh tests/all.tcl` runs them all. Inputs that
the project writes are in `tests/cases/`. The planted flaws that the sign-off's faults check
plants are in `tests/faults/`, whose README lists each limit and the check that must catch it.

| file | covers |
|---|---|
| `tests/techdata.test` | reading the kit's grid, tracks, latch-up reach, design rules, GDS layer numbers and li1 enclosure of mcon |
| `tests/template.test` | the template's values, profiles, tap pitch, marker layer and layers not judged at the edges against the kit |
| `tests/draw.test` | layout scripts that must stop with an error naming the script, pin labels on the track crossing nearest each pin's centre whose contact the pin encloses, a clock pin's `USE`, and every mask hint rectangle in the GDS in three environments |
| `tests/netlist.test` | schematic netlists and their port order |
| `tests/compare.test` | the kit comparison's mid point, result lines, hand sums and choice of the slowest side state; the flip-flop pair's hand sums, brackets without a boundary, garbled and missing lines, ports and storage nodes, and its clock-to-Q against a plain deck and the kit cell's figures against the kit's Liberty |
| `tests/corners.test` | the corner bench's model reader, walk, waveform reader and judgement, and its delays against the keeper deck's own measures at sf, -40 °C, 1.6 V |
| `tests/flop.test` | the flop bench's pattern, its samples and excursions on each side of their limits, the worst in both orders, garbled waveforms, the command's failures, a copy with D and CLK swapped, and its figures against the sign-off deck's own measures |
| `tests/gds.test` | the GDS reader against KLayout's own flattening on a reference library, a path library and the kit's sky130_fd_sc_hd__ha_1, and every file it must refuse |
| `tests/lef.test` | the LEF reader on the committed views, and every file it must refuse |
| `tests/checks.test` | the wells, edges, grid and taps checks on each side of their limits, cells off the site, narrowed rails and a short marker, the pins each `USE` brings into the grid check, inv_1's nearest shape and the tap pitch against hand calculations |
| `tests/pins.test` | the pins check on inv_1 against a hand count, the access pad at the met1.6 area limit and one grid step under it, a pad on another net's strap, a pin at the count and one short of it, a clock pin, pins by `USE`, the contact at the li1 enclosure limit and one grid step past it, and Magic runs that fail or print garbled lines |
| `tests/tilqa.test` | the `tilqa` command's options and errors, two tap cells with and without `--tap`, a template in another folder, nested figures read back as JSON, and the report against its inputs |
| `tests/wellports.test` | Magic's own extraction of the fill cells and inv_1, with VPB on the n-well and VNB on the substrate, and extraction files that must fail |
| `tests/block.test` | the block generator's cell counts (read back by Yosys), its clock and input delays in the constraints, its function simulated in Icarus Verilog over every input of a small block with `y` one clock later, a cell or pin the library lacks, a missing or garbled LEF, the GDS merge of two placed cells and of one whose GDS is missing, and the tap spacing measure at the pitch, one grid step past it and with unequal rows in both orders |
| `tests/datasheet.test` | the Liberty reader and bilinear interpolation against hand calculations, both ends of a table and points just past them, the slowest arc in both orders, a flop's constraint and pulse tables read over clock and data slew, leakage, Liberty files, tables, cells, sites and pins that must fail, inv_1's delays and tgff_1's clock-to-Q against `doc/compare.md`, and two PNG drawings of inv_1 compared byte for byte |
| `tests/char.test` | the characteriser's arc reader, table edges, slowest side state, leakage states, ngspice output reader, corners, Liberty and Verilog writers, and inv_1's delays against an independent deck at 0.15 ns and 8 fF |
| `tests/between.test` | the points between index points, the table readings against hand sums in both slew orders, the shortfall just at and past each limit, the worst in both orders, placement and search lines that are missing, doubled, garbled or out of order, Liberty files that must fail, the command's errors, and one figure against a 1 ps sweep of the data edge in a separate deck |
| `tests/seq.test` | the flop lines of the arc description, the largest pick of pulse widths and capacitances in both orders, clock, setup, hold and pulse results that are missing, garbled or unsettled, the bisection on an RC network with a bracket that holds no boundary and one that must widen, a flop whose Q is tied, the `ff` group and the Verilog timing checks, and tgff_1's setup against a 1 ps sweep of the data edge in a separate deck |
| `tests/kitchar.test` | the kit flop page's bounds at and just past each limit, in both orders, and the kit's tables read at their own points |
