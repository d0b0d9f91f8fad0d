# Run-time budget

CI must finish within 60 minutes on a machine with 2 cores, so every step is budgeted in
CPU-minutes. A step's time on 2 cores is about its CPU-minutes over 2 plus its serial part. The
figures below were measured on this project's build machine (8 cores) in a fresh clone of the
release-1 state with six cells drawn (inv_1, maj3_1, celem2k_1, tap_1, fill_1, fill_2), with the
commands given. CPU time is user plus system time of the command and all its children, from
bash's `time`.

| step | command | budget (CPU-min) | CPU-min | wall, 8 cores | wall, 2 cores |
|---|---|---|---|---|---|
| schematics, layouts, LEF | `make -j$(nproc) views` | 4 | 0.08 | 1.0 s | 2.4 s |
| unit tests | `tclsh tests/all.tcl` | 3 | 0.13 | 7.6 s | 9.5 s |
| `signoff run`, whole | `signoff run signoff/tilqa.toml` | 28 | 0.65 | 11.8 s | 17.9 s |
| CI, all of the above | `HOME=$(mktemp -d) bash .ci/run` | 88 | 0.80 | 18.6 s | 28.3 s |

The 2-core column was run with `taskset -c 0,1` in front of each command, so that `nproc` and
`make -j` see 2 cores. The unit tests run one file at a time and gain nothing from more cores.

Characterisation, the critical-charge study and the block are not built yet. Their budgets
(25, 20 and 8 CPU-minutes) stand as planned, and each is measured when it lands.
