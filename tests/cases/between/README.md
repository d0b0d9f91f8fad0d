# Cases of the bench between Liberty points

Inputs for `tests/between.test`.

| file | expected |
|---|---|
| `flop.lib` | a flop named tgff_1 with 2 by 2 setup and hold tables of made-up values, at 0.1 and 0.4 ns of either slew; its readings between the points are checked against hand sums |
| `no_hold.lib` | fails: the flop has no `hold_rising` group |
| `related.lib` | fails: the hold group is related to D, not to CLK |
| `garbled.lib` | fails: a letter O in a number of the setup table |
| `tgff_1_setup_mid.sp` | a tgff_1 deck written apart from the bench (pulse clock, data moved by `alterparam` and `reset`, 1 ps time step), which sweeps the rising data edge in 1 ps steps at 0.5 ns on both pins; its boundary must lie within 3 ps of the bench's figure there |

Not covered here: a bench run whose ngspice process crashes part way, which the log check of the characteriser refuses and its own tests cover on text.
