# Command cases

Inputs for the `tilqa check` cases of `tests/tilqa.test`. The cases read the built library, so you must run `make views` first.

| file | use |
|---|---|
| `rename_cell.py SOURCE TARGET NAME` | copies a built GDS under another top cell name (run with `$PYTHON_EXE`), to give a second tap cell, `tap_2`, beside tap_1 |

| case | expected |
|---|---|
| tap_1 and tap_2 given, no `--tap` | every cell's taps result is an error naming both tap cells, and the command exits with 1 |
| the same, with `--tap` naming tap_2 | every cell has one taps result; tap_2 serves as the tap and tap_1 is judged by its own contacts |
| the template copied alone to a scratch folder | it loads through `--template`, and the results name that file |
| pins results of inv_1 | the free counts and every crossing's x and y read back as JSON numbers |
