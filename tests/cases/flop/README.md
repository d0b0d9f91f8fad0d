# Flop bench cases

Inputs for `tests/flop.test`. Each waveform file has the columns that `wrdata` writes with
`wr_singlescale` and `wr_vecnames` for the tgff_1 bench (time, v(d), v(clk), v(q)).

| file | expected |
|---|---|
| `good.txt` | reads as three rows |
| `nan.txt` | fails: a `nan` value on line 3 |
| `garbled.txt` | fails: `1.8e-0q` on line 4 |

The judgement cases build ideal waveforms in the test itself, and the netlists of the command
cases and the copy of tgff_1 with D and CLK swapped are written by the test, so they have no files
here.
