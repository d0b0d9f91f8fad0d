# Well port cases

Magic extraction files for `tests/wellports.test`. `good.ext` is Magic's own extraction of the built fill_1 (`extract all` on its GDS), and each other file changes one line of it.

| file | change | expected |
|---|---|---|
| `good.ext` | none | no problem: VPB is the n-well node and VNB the substrate |
| `vpb_on_metal.ext` | the VPB port lies on m1 | "port VPB lies on m1, not nw" |
| `renamed_well.ext` | the n-well node is named WELL | "no n-well node named VPB" |
| `no_substrate.ext` | no substrate line | "the substrate node is not VNB on pw" |
| `garbled_port.ext` | the VNB port line lacks its layer and two numbers | the read fails with the file and line |

The test also extracts the built fill_1, fill_2 and inv_1 with Magic, so you must run `make views` first, and a missing GDS must fail.
