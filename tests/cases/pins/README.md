# Pin access cases

Inputs for `tests/pins.test`. Each folder holds a layout script that `draw/build.tcl` builds into the test's scratch folder, with `TILQA_CELLS` set to this folder, so no GDS is kept here. The test also builds `inv_1` from `cells/` and checks its count against a hand count written beside the test.

| case | layout | expected |
|---|---|---|
| `inv_1` at the template's pad | the library cell | pass, A 10 and Y 9 free, 19 in all, as the hand count in `tests/pins.test` gives. Recounted with the enclosure rule, every contact of A (x 0.145 to 0.315) and Y (x 1.065 to 1.235) lies on its pin's li1, so the count stays 19. |
| `inv_1` with USE removed from A in its LEF | the library cell | pass, A judged as SIGNAL with 10 free |
| `inv_1` with A's USE set to NOKIND | the library cell | error naming the pin and the USE |
| `inv_1` with `pin.layer` set to met1 | the library cell | error naming the layer |
| `inv_1` with an li1 enclosure of mcon of 0.005 um | the library cell, `inv_cut_enclosed` | fail, A 0 free, because every contact of A is flush with A's left edge, and Y 9 free |
| `inv_1` with a 0.365 by 0.23 um pad | the library cell | the crossing of A at (0.23, 1.87) is free (0.08395 um², just over met1.6) |
| `inv_1` with a 0.36 by 0.23 um pad | the library cell | fail, every crossing blocked by met1.6 (0.0828 um²) |
| `strap` | A on track x 0.23, and a VGND strap on met1 from the rail up to y 1.20 | pass, A 7 of 10 free. The crossings at y 0.51 and 0.85 are blocked only because the pad touches met1 of net VGND, which Magic's DRC does not see. The crossing at y 1.19 also breaks met1.1. |
| `exact` | A over 2 crossings, B over 3 | pass, least count 2 on A |
| `swapped` | A over 3 crossings, B over 2 | pass, least count 2 on B |
| `short` | A over 1 crossing, B over 3 | fail, naming A |
| `clock_one` | CLK, USE CLOCK, over 1 crossing | fail, CLK 1 free |
| `clock_two` | CLK, USE CLOCK, over 2 crossings | pass, CLK 2 free |
| `inv_cut` (written by the test from inv_1's script) | inv_1 with A cut to y 1.53 to 2.04 um, so the crossing at y 1.53 lies on its lower edge | fail, A 1 free, the crossing at y 1.53 blocked because its contact (y 1.445 to 1.615) leaves the pin. The layout script labels A at (0.23, 1.87). |
| `inv_cut_enclosed` (written by the test) | A cut to y 1.445 to 2.04 um, the lower edge flush with that contact | pass, A 2 free |
| `inv_cut_short` (written by the test) | A cut to y 1.45 to 2.04 um, one grid step short of the contact | fail, A 1 free |
| `fake_magic.tcl` | a stand-in that runs Magic and spoils its output | error for each mode: `no_done` drops the DONE line, `unparsed` drops a field from the first result line, `dropped` removes the first result line, `status` exits 2, and `flood` prints 100,000 lines, which the check stops at its line count |

The test also gives the check a view whose GDS has been deleted, and a Magic command that does not exist. Both must give an error, never a pass. The power and ground pins of inv_1 (VPWR, VGND, VPB and VNB) must be listed as left out with their USE.

## Not covered

- A pin whose li1 label lies off its li1 scores 0 free crossings and fails, but no case draws one.
- A contact whose li1 touches li1 of another net is blocked in the same way as a pad on foreign met1, but no case draws one.
- A new DRC error is one that is not covered by an error of the same rule before the access shape was placed. A pad placed over an existing error of the same rule can hide a new one there, and no case tests that.
- Cells with more than one layout level are read flat by the kit's GDS reader, but Magic paints the access shape into the top cell only, and no such cell is tried.
