# Run-time budget

CI must finish within 60 minutes on a machine with 2 cores, so every step is budgeted in
CPU-minutes. A step's time on 2 cores is about its CPU-minutes over 2 plus its serial part. The
figures below were measured on this project's build machine (8 cores) in a fresh clone of the
release-1 state with eight cells drawn (inv_1, buf_2, conb_1, maj3_1, celem2k_1, tap_1, fill_1,
fill_2), the five logic cells characterised at tt and ss, the keeper benches at every process
corner, the rails bench and one planted fault, with the commands given. CPU time is user plus
system time of the command and all its children, from `/usr/bin/time`.

| step | command | budget (CPU-min) | CPU-min | wall, 8 cores | wall, 2 cores |
|---|---|---|---|---|---|
| schematics, layouts, LEF | `make -j$(nproc) views` | 4, with extraction | 0.14 | 1.2 s | 4.8 s |
| extraction | `make extracted` | | 0.16 | 2.6 s | 4.3 s |
| characterisation, 5 cells at tt and ss | `make characterise` | 25 | 5.47 | 57.3 s | 165.6 s |
| unit tests | `tclsh tests/all.tcl` | 3, with Tilqa's checks | 1.08 | 64.7 s | not measured |
| Tilqa's checks | `tclsh tilqa/tilqa.tcl check` | | 0.20 | 12.3 s | 12.3 s |
| `signoff run`, whole | `signoff run signoff/tilqa.toml` | 28 | 4.32 | 79.6 s | 130.5 s |
| CI, all of the above | `HOME= bash .ci/run` | 89 | 11.06 | 232 s | 410 s |

The 2-core column was run with `taskset -c 0,1` in front of each command, so that `nproc`,
`make -j` and the characteriser's job count see 2 cores. The unit tests run one file at a time
and gain nothing from more cores. On 2 cores the characteriser took 5.04 CPU-minutes.

The characteriser writes 24 decks: one for each cell, corner and input, and one for the
leakage states of each cell and corner. The longest are maj3_1's three input decks, each
stepping its 25 table points through four measured edges and one step between side states.
An earlier run of the same command in the working tree took 3.83 CPU-minutes and 37.4 s on 8
cores, so the figure varies by about a third from run to run on this machine. The kit
comparison (`make compare`, four pairs) is not part of CI, and took 0.18 CPU-minutes and 6.3 s
on 8 cores.

The critical-charge study is not built yet. Its budget (20 CPU-minutes) stands as planned, and it
is measured when it lands. The block and the datasheets have their own section below.

## Skewed corners and mismatch samples

The keeper benches of celem2k_1 grew from 6 runs of one deck to the parts below. The spec check
took 0.18 CPU-minutes before this change and 2.38 after it (`signoff run signoff/tilqa.toml
--only spec`, 39.9 s on 8 cores and 65.9 s on 2). Each part's figure is the difference
between two measured runs, or a run of its own, as the last column says.

| part | runs | CPU-min | how it was measured |
|---|---|---|---|
| `celem2k_keeper` at tt and ss, 3 temperatures and 2 supplies | 12 decks | 0.40 | spec without the mismatch rows (1.20), less the corner bench |
| `celem2k_keeper` hold rows, 30 mismatch samples at tt, 1.6 V, -40 and 100 °C | 60 decks | 1.18 | spec with and without the mismatch rows |
| `celem2k_corners`, 5 processes, 3 temperatures and 2 supplies, once for each sign-off corner | 2 commands of 5 ngspice processes | 0.80 | the command alone on the extracted netlist, 0.40 a call |
| `celem2k_old_keeper` fault, the corner bench on the patched copy | 2 commands | 0.68 | the whole run with and without the `[[fault]]` entry (3.26) |

`signoff` calls a command bench once for each configured corner even when it states
`no_corners`, so the corner bench runs twice with the same figures. That doubles its 0.40
CPU-minutes. Splitting the processes between the two calls would save it, but `signoff`'s table
would then label the sf figures with its own tt corner, so both calls run every process.

## Row-check faults

The faults check grew by four entries (`grid_offgrid`, `grid_width`, `lef_pin` and
`edges_keepout`) and the clean drc, lef and abutment runs that they need. The figures below are
`signoff run signoff/tilqa.toml --only faults` with and without those entries, on 2 and on 4
cores of this machine (`taskset`). CPU time is from the 2-core runs, which ran at the same time on
separate cores.

| entries | CPU-min | wall, 2 cores | wall, 4 cores |
|---|---|---|---|
| `celem2k_old_keeper` only | 3.13 | 104.5 s | 93.6 s |
| with the four row-check faults | 4.06 | 186.7 s | 206.9 s |

The added runs cost 0.93 CPU-minutes, but the wall time grows by about 80 s, because the clean
spec run took 131 s beside them instead of 69 s alone (145 s against 56 s on 4 cores).

The unit-test and Tilqa rows and the CI row were measured again when Tilqa's own checks, the
report and seven more planted faults landed; the other rows are from the characterisation
issue. The CI run on 2 cores took 11.6 CPU-minutes, and on 8 cores 11.06. In it the sign-off's
faults check, with its nine entries, took 55 s on 8 cores and 57 s on 2.

## Tilqa's own checks

`tclsh tilqa/tilqa.tcl check` on the whole library (8 cells) took 12.3 s of wall time and 0.20
CPU-minutes on this machine, in two runs of 12.3 and 12.6 s, and 12.3 s on 2 cores. Almost all
of it is the pins check, which starts Magic once for each cell with signal pins and tries the
access shape on 70 crossings. The wells, edges, grid and taps checks together take 0.3 s in
tclsh. `signoff run signoff/tilqa.toml --only abutment` on the same cells took 10.4 and 11.6 s
(0.23 CPU-minutes), and 10.2 s on 2 cores.

| command | wall, 8 cores | wall, 2 cores | CPU-min |
|---|---|---|---|
| `tclsh tilqa/tilqa.tcl check` | 12.3 s | 12.3 s | 0.20 |
| `signoff run signoff/tilqa.toml --only abutment` | 10.4 s | 10.2 s | 0.23 |
| ratio | 1.2 | 1.2 | 0.87 |

Tilqa's check runs its Magic jobs one after another, so it gains nothing from more cores. The
unit tests grew to 485 cases with the readers, checks, pins and report tests, and took 64.7 s
and 1.08 CPU-minutes (`tclsh tests/all.tcl`), of which the pins tests take about 27 s. The
Tilqa check and the unit tests together stay within their budget of 3 CPU-minutes.

## Fresh builds and cells from other libraries

The fix of the mask hints, the reading of GDS paths, the checks of site, height and every pin's
`USE`, and the well-port test grew the unit tests to 713 cases. `tclsh tests/all.tcl` then took
107.5 s and 1.79 CPU-minutes on 8 cores, of which the pins tests take 44 s and the draw tests,
which now draw two cells in three environments each, 20 s. `tclsh tilqa/tilqa.tcl check` on the
library took 10.4 s and 0.17 CPU-minutes. Both together stay within their 3 CPU-minutes.

`.ci/run` was run three times in a row on fresh clones of commit 87fd34e with an empty HOME
(`HOME= bash .ci/run`), and once more on 2 cores (`taskset -c 0,1`). Each run passed with 765
passed and 0 failed.

| run | cores | wall | CPU-min |
|---|---|---|---|
| 1 | 8 | 272 s | not measured |
| 2 | 8 | 289 s | not measured |
| 3 | 8 | 295 s | not measured |
| 4 | 2 | 448 s | 12.06 |

On 2 cores CI takes 7.5 minutes, well inside its 60 minutes.

## The release-1 block and the datasheets

The release-1 block (368 logic cells, 52 taps, 38 end caps and the fillers in 20 rows) and the
eight datasheets were measured in a fresh clone of commit d7ecbd9 after a whole CI run, by
deleting each step's output and running its make target again with an empty HOME. The block
runs OpenROAD on one thread. The routed DEF was the same with 1, 4 and 8 threads, and the flow
alone took 0.61 CPU-minutes and 12.9 s on 8 threads against 0.40 and 24 s on one, so more
threads cost CPU time that CI on 2 cores cannot spare.

| step | command | budget (CPU-min) | CPU-min, 8 cores | wall, 8 cores | CPU-min, 2 cores | wall, 2 cores |
|---|---|---|---|---|---|---|
| block, generation, place and route, GDS and picture | `make block` | 8 | 0.42 | 25.5 s | 0.62 | 37.2 s |
| datasheets, 8 sheets and pictures | `make -j$(nproc) datasheets` | part of characterisation's 40 | 0.43 | 3.6 s | 0.67 | 21.4 s |
| sign-off's routed check, in the working tree | `signoff run signoff/tilqa.toml --only routed` | part of the sign-off's 28 | 0.44 | 13.9 s | not measured | 41 s inside CI |

The block does not wait for characterisation, because the flow reads the committed typical
Liberty for its timing report alone, so on 8 cores it runs beside the characteriser, which
takes longer. On 2 cores its 37 s share the cores with the characteriser. Most of
the datasheets' time is KLayout drawing each picture, about 3.6 s a cell.

`.ci/run` then passed on fresh clones of commit d7ecbd9 with an empty HOME, with 821 passed and
0 failed each time.

| run | cores | wall | CPU-min |
|---|---|---|---|
| 1 | 8 | 334 s | 15.17 |
| 2 | 2 | 543 s | 15.02 |

CI grew by about 3 CPU-minutes since the last measurement. The block, the datasheets and the
routed check account for 1.3 of them on 8 cores and 1.7 on 2 (the routed check's 8-core figure
in both). The unit tests, now 768 cases with
the block and datasheet tests, took 130 s and 2.15 CPU-minutes (`tclsh tests/all.tcl`, 8 cores),
0.36 more than before. The rest is within the spread of about a third from run to run that the
characterisation shows. On 2 cores CI takes 9 minutes of its 60.

## The tgff_1 flop benches and the flip-flop comparison

The flop benches of tgff_1 and the flip-flop section of the kit comparison were measured on the
schematic netlist of tgff_1, before its layout was drawn, on this machine (8 cores). The sign-off
deck was run through `signoff sim` with a copy of the configuration that lists tgff_1 in the
library, because the library does not hold it yet. `signoff` calls the command bench once for
each configured corner, so a whole sign-off run spends twice its time.

| part | command | CPU-min | wall, 8 cores |
|---|---|---|---|
| `tgff_flop` at tt and ss, 3 temperatures and 2 supplies | `signoff sim CONFIG tgff_flop --schematic` | 1.12 | 12.4 s |
| `tgff_corners`, 5 processes, 3 temperatures and 2 supplies, one call | `tclsh benches/tgff_corners.tcl` | 2.61 | 157 s |
| kit comparison, four pairs and the flip-flops | `make compare` | 1.10 and 1.29 in two runs | 58.4 and 68.9 s |
| flop bench tests | `tclsh tests/flop.test` | 0.64 | 35 s |
| kit comparison tests, with the flip-flop deck and a plain deck | `tclsh tests/compare.test` | 1.15 | 69 s |

The command runs its five processes one after another with a 10 ps time step, so its wall time
is its CPU time. A 20 ps step took 19.8 s instead of 33.5 s at tt and moved the Q excursion by up
to 0.0004 of the supply, and the bench keeps 10 ps so that the short coupling spikes on Q are
resolved. The flip-flop deck of the comparison takes about 45 s of one core, most of it in the
56 transient runs of the four setup and hold searches, and it runs beside the four pair decks.

## tgff_1 and the sequential characterisation

tgff_1 brought a sixth characterised cell, the flop benches at every process corner, two planted
flaws, the flop datasheet and the sequential tests. The figures below were measured on fresh
clones of commit a4b547e with an empty HOME. The 2-core runs were pinned with `taskset -c 0,1`
and the others with `taskset -c 2-7`, so `nproc` gave 6, and each pair ran at the same time on
its own cores.

| step | command | budget (CPU-min) | CPU-min, 6 cores | wall, 6 cores | CPU-min, 2 cores | wall, 2 cores |
|---|---|---|---|---|---|---|
| characterisation, 6 cells at tt and ss | `make characterise` | 40 | 7.87 | 85.6 s | 7.66 | 236 s |
| CI, all of it | `HOME= bash .ci/run` | 89 | 30.9 | 756 s | 29.4 | 1078 s |

The sequential characteriser writes five decks for tgff_1 at each corner (clock-to-Q, setup and
hold at each of three clock slews, pulse widths) besides its leakage deck. On the schematic
netlist they ran 526 transients at tt and 535 at ss, and the whole characterisation took 10.3
CPU-minutes on 2 cores with tgff_1 and 5.0 without it, so tgff_1 costs 3 to 5 CPU-minutes of the
40.

In the working tree on 8 cores, the whole `signoff run signoff/tilqa.toml` took 12.8
CPU-minutes and 267 s, of which the spec check took 196 s and the faults check 69 s. Its budget
is 28. The spec check runs the tgff_1 corner command twice, once for each sign-off corner, at
about 2.6 CPU-minutes a call, and the faults check runs the logic check and the flop deck again
on the copy with D and CLK swapped. The unit tests, now 890 cases, took 4.59 CPU-minutes and
276 s in the same tree while the sign-off ran beside them, past their share of 3 CPU-minutes
with Tilqa's checks. Each file was then timed alone in the 6-core clone, one after another,
and these took the most:

| test file | CPU-s | wall | what it simulates |
|---|---|---|---|
| `tests/seq.test` | 62 | 62 s | the setup sweep of tgff_1 in 1 ps steps, the searches on an RC network |
| `tests/compare.test` | 53 | 53 s | the flip-flop deck of the comparison and a plain clock-to-Q deck |
| `tests/pins.test` | 50 | 50 s | Magic, for the pins check's cases |
| `tests/flop.test` | 34 | 30 s | the flop pattern on tgff_1 and on a copy with D and CLK swapped |
| `tests/draw.test` | 19 | 19 s | cells drawn in three environments |
| `tests/datasheet.test` | 16 | 16 s | two drawings of inv_1 in KLayout |

All 18 files took 4.9 CPU-minutes. The three files of this release (seq, flop and the flip-flop
part of compare) add about 2.5 of them, each a second simulation that backs a figure of the
characteriser or of a bench. The unit tests' share stays over budget until their method
changes, for example by sharing one run of each flop deck between the tests that read it.

On 2 cores CI now takes 18 minutes of its 60.

## Setup and hold between table points

tgff_1's setup tables now have 15 data slews and its hold tables 15 clock slews, where each bends,
and `benches/tgff_liberty.tcl` judges both between their points at tt and ss. The figures below
were measured in the working tree on this machine (8 cores) with the commands given.

| part | command | CPU-min | wall, 8 cores |
|---|---|---|---|
| tgff_1 alone at tt and ss, 46 decks | `tclsh char/char.tcl --build BUILD tgff_1` | 19.9 | 162 s |
| characterisation, 6 cells at tt and ss, with the unit tests running beside it | `make characterise` | 29.3 | 241 s |
| the bench at tt, 374 points in 38 decks | `signoff sim signoff/tilqa.toml tgff_liberty --corner tt` | 6.1 | 96 s |
| the bench at ss, run at the same time | `signoff sim signoff/tilqa.toml tgff_liberty --corner ss` | 6.0 | 95 s |

tgff_1's decks ran 3385 transients at tt and 3432 at ss, against 530 at tt with the 3 by 3
tables, so its characterisation grew from about 2 to about 20 CPU-minutes of the 40. The setup
decks take about 310 transients each and the hold decks about 115. A second flop of the same
structure fits in the budget, but ddmr_1 at three times tgff_1's cost does not, so the
searches need a cheaper method before it lands, for example seeds extrapolated from the two
neighbouring points with a narrower bracket. The bench runs one ngspice process for each kind
and clock slew, as many at a time as there are cores. `signoff` sets `OMP_NUM_THREADS` to 1 for
a command, which `nproc` obeys, so the bench counts the cores without it. Each placement that
meets the push-out costs two transients with its reference run, and only a failing one is
searched.

`HOME= bash .ci/run` passed on a fresh clone of commit 9fe515f with 993 passed and 0 failed. It
took 53.2 CPU-minutes and 807 s on 8 cores, against 30.1 CPU-minutes and 672 s for commit
6e4a56b. In that run the sign-off's spec check took 236 s, and the characterisation and the
bench together account for most of the growth.

On 2 cores (`taskset -c 0,1`), `HOME= bash .ci/run` passed on a fresh clone of commit 1f5d443
with 993 passed and 0 failed. It took 59.0 CPU-minutes and 2834 s, against 1078 s for commit
a4b547e, so CI now ends 13 minutes inside its 60. By the times of its log files, the
characterisation took about 29.5 minutes of it, with the block flow beside it for its first
3 minutes, and the sign-off's spec check took 562 s. The characterisation's method must
therefore change before another flop is characterised at this density.
