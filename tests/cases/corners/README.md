# Corner bench cases

Inputs for `tests/corners.test`. Each waveform file has the columns that `wrdata` writes with
`wr_singlescale` and `wr_vecnames` (time, v(a), v(b), v(y)).

| file | expected |
|---|---|
| `good.txt` | reads as two rows |
| `garbled.txt` | fails: a `nan` value |
| `text.txt` | fails: a number with a stray letter |
| `short_row.txt` | fails: a row of three columns |
| `backwards.txt` | fails: time runs backwards |
| `columns.txt` | fails: the columns in another order |
| `one_point.txt` | fails: a single point |
| `models.lib` | section `fast` reads with its includes made absolute; `bare` fails (no model file); `open` fails (no `.endl`); `nested` fails (a `.lib` line inside the section) |

The judgement cases build ideal waveforms in the test itself, so they have no files here.
