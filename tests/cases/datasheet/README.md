# Datasheet cases

Inputs for `tests/datasheet.test`. Every table in `cases.lib` runs over input slews of 0.1, 0.2 and 0.4 ns and loads of 1, 2 and 4 fF. The test also reads the committed LEF and Liberty views, the kit's Liberty, `doc/compare.md` and the built `build/gds/inv_1.gds`.

| file | cell | expected |
|---|---|---|
| `cases.lib` | `case_inv` | 0.16625 ns at 0.125 ns and 3.5 fF (the hand calculation is in the test), 0.23 ns on the grid point 0.2 ns and 4 fF, both ends of each index taken, 0.4000001 ns and 0.999 fF refused, cell_leakage_power of 1.5 nW |
| `cases.lib` | `case_order` | from A, rise 0.30 ns (slower, listed first) and fall 0.10 ns; from B, rise 0.20 ns and fall 0.40 ns (slower, listed last). The rise is A's and the fall is B's, each with its own slew and energy |
| `cases.lib` | `case_order_swapped` | the same arcs with B listed first, and the same choice |
| `cases.lib` | `case_garbled` | fails: row 2 of cell_rise has two values for three loads |
| `cases.lib` | `case_no_power` | fails: its arc has no internal_power |
| `cases.lib` | `case_leak_mean` | no cell_leakage_power, so the mean of 1 and 4 nW, 2.5 nW |
| `cases.lib` | `case_load_first` | fails: its tables use a template whose first variable is the load |
| `cases.lib` | `case_flop` | setup over clock slew then data slew: 0.0275 ns at 0.3 and 0.15 ns, 0.08 ns with the two slews swapped; high pulse width 0.22 ns at a 0.3 ns clock slew, 0.4000001 ns refused; a pulse table with two rows of values fails, and so does one over `input_voltage` |
| `cases.lib` | `case_flop_gated` | fails: its ff group is clocked on `(CLK&EN)`, which is not one clock pin |
| `unclosed.lib` | `case_unclosed` | fails: the cell does not close before the next cell starts |
| `picoseconds.lib` | | fails: time_unit is 1ps |
| `off_grid.lef` | `wide_1` | fails: 1.385 um is one 5 nm grid step past three sites of 0.46 um (inv_1's own 1.38 um, at the limit, passes) |
| `other_site.lef` | `other_1` | fails: the cell is on the site unithd |

A missing Liberty file (`nokit.lib`), a cell missing from `cases.lib`, a function that differs from the arc description, pins that differ between LEF and Liberty, a missing GDS and a GDS without the named cell are built in the test itself, so they have no files here.

The tgff_1 case compares its sheet's clock-to-Q with the flip-flop section of `doc/compare.md` within 3 %, where the two Q edges differ by about 10 %.

The inv_1 case compares the sheet's delays with the bench figures of `doc/compare.md` at the same point, within 5 %. The project's tables have their points at 0.04 and 0.15 ns and at 8 and 30 fF around that point, and a quadratic reading through the neighbouring points moves the bilinear one by up to 3.6 %. inv_1's rising and falling delays differ by about 35 %, so a swap or a factor of 2 fails.
