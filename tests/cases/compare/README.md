# Kit comparison cases

Inputs for `tests/compare.test`. The result files hold the lines that the comparison deck of an
inverter pair prints, at an input slew of 0.12 ns and a load of 0.01 pF (2 ns steps).

| file | case | expected |
|---|---|---|
| `kit.lib` | `case_seven` | the fourth points of its `cell_rise` index, 0.1224740000 ns and 0.0095206200 pF |
| `kit.lib` | `case_untimed` | fails with no `cell_rise` table |
| `kit.lib` | `case_even` | fails because six points have no middle |
| `kit.lib` | `case_garbled` | fails on `0.0x5` in index_1 |
| `picoseconds.lib` | | fails because its times are in 1ps |
| `cells.lef` | `case_wide` | 1.38 by 4.08 um |
| `cells.lef` | `case_sizeless` | fails with no SIZE |
| `inverter.txt` | | the hand sums in the test, and the version `ngspice-45` |
| `garbled.txt` | | fails on a measure that ngspice left as `$&oa1` |
| `nan.txt` | | fails on a `nan` field |
| `short.txt` | | fails on a line one field short |
| `missing.txt` | | fails with no line for the kit cell's second leakage state |
| `twice.txt` | | fails on one event line given twice |
| `flop.txt` | | the flip-flop deck's lines for tgff_1 and sky130_fd_sc_hd__dfxtp_1, with the hand sums in the test |
| `flop_garbled.txt` | | fails on an energy that ngspice left as `$&energy_kit` |
| `flop_missing.txt` | | fails with no line for the third search of tgff_1 |
| `flop_bracket.txt` | | fails because the failing end of tgff_1's first setup search passes |
| `flop_bracket_pass.txt` | | fails because the passing end of the kit cell's last hold search fails |
| `flop_state.txt` | | fails because the kit cell's Q is at 0.2 V in a leakage state that stores 1 |

A missing kit Liberty (`nokit.lib`), a cell missing from `kit.lib`, the port checks, the decks,
the choice of the slowest side state and the flip-flop netlists with other ports or a missing
storage node are built in the test itself, so they have no files here.
