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

A missing kit Liberty (`nokit.lib`), a cell missing from `kit.lib`, the port checks, the decks
and the choice of the slowest side state are built in the test itself, so they have no files here.
