# Run-time budget

CI must finish within 60 minutes on a machine with 2 cores, so every step is budgeted in
CPU-minutes. A step's time on 2 cores is about its CPU-minutes over 2 plus its serial part. The
figures below were measured on this project's build machine (8 cores) in a fresh clone of the
release-1 state with six cells drawn (inv_1, maj3_1, celem2k_1 at 7 sites, tap_1, fill_1,
fill_2), the keeper benches at every process corner and one planted fault, with the commands
given. CPU time is user plus system time of the command and all its children, from bash's
`time`.

| step | command | budget (CPU-min) | CPU-min | wall, 8 cores | wall, 2 cores |
|---|---|---|---|---|---|
| schematics, layouts, LEF | `make -j$(nproc) views` | 4 | 0.10 | 1.4 s | 3.2 s |
| unit tests | `tclsh tests/all.tcl` | 3 | 0.28 | 16.9 s | 16.7 s |
| `signoff run`, whole | `signoff run signoff/tilqa.toml` | 28 | 3.94 | 77.3 s | 120.3 s |
| CI, all of the above | `HOME=$(mktemp -d) bash .ci/run` | 88 | 4.03 | 87.2 s | 150.7 s |

The 2-core column was run with `taskset -c 0,1` in front of each command, so that `nproc` and
`make -j` see 2 cores. The unit tests run one file at a time and gain nothing from more cores.

Characterisation, the critical-charge study and the block are not built yet. Their budgets
(25, 20 and 8 CPU-minutes) stand as planned, and each is measured when it lands.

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
