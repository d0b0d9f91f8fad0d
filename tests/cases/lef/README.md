# LEF reader cases

Inputs for `tests/lef.test`. The test also reads the committed views `lef/inv_1.lef`, `lef/tap_1.lef` and `lef/tilqa12t.lef`. inv_1 and tap_1 must give the class, size, site, pins, directions, uses and port rectangles written in them, and the site file must read as no macro.

Most failing files are a copy of one small inv_1 macro with a single change. The reader stops with `lef: PATH:LINE: MESSAGE`, where LINE is `end` when the fault is only known at the end of the file.

## Files that pass

| file | expected |
|---|---|
| `good.lef` | two macros, inv_1 and tie_1, with a UNITS and a SITE block passed over, a SIZE and a RECT carried over two lines, a trailing comment, an OBS block, and a pin without USE that reads as SIGNAL |
| `quoted_hash.lef` | a `#` inside a quoted PROPERTY value starts no comment, so the SITE line after it is still read |

## Files that fail

| file | line | message |
|---|---|---|
| `nothing.lef` (absent) | | `missing file` |
| `no_semicolon.lef` | 5 | `statement 'CLASS CORE' has no ending ';'` |
| `no_semicolon_end.lef` (header lines only) | 2 | `statement 'BUSBITCHARS "[]"' has no ending ';'` |
| `unknown_in_macro.lef` | 10 | `'DENSITY' is not read inside macro inv_1` |
| `unknown_in_pin.lef` | 14 | `'TAPERRULE' is not read inside pin A` |
| `unknown_in_port.lef` | 17 | `'VIA' is not read inside PORT` |
| `rect_three.lef` | 24 | `RECT needs a LAYER and four numbers` |
| `size_word.lef` | 8 | `'four' is not a number` |
| `size_inf.lef` | 8 | `'inf' is not a number` |
| `end_other_name.lef` | 27 | `macro inv_1 ends as 'inv_2'` |
| `no_end_library.lef` | end | `no END LIBRARY` |
| `ends_in_macro.lef` | end | `file ends inside a block` |
| `no_size.lef` | 26 | `macro inv_1 has no SIZE` |
| `pin_twice.lef` | 19 | `pin A defined twice in macro inv_1` |
| `polygon.lef` | 24 | `'POLYGON' is not read inside PORT` |
| `origin.lef` | 7 | `only ORIGIN 0 0 is read` |
| `after_end_library.lef` | 29 | `'MACRO' after END LIBRARY` |
| `macro_twice.lef` | 52 | `macro inv_1 defined twice` (a copy of `good.lef`) |

If you edit a failing file, the line numbers in the test must follow.

## Not covered

RECT with MASK, ports made of vias, lower-case keywords and a statement missing its `;` when the next statement starts on the same line are not tested here.
