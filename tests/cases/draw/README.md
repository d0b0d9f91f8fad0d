# Layout script cases

Inputs for `tests/draw.test`. Each folder holds one layout script, which the test builds with `draw/build.tcl` into its scratch folder.

| case | layout | expected |
|---|---|---|
| `bad_layer` | a rectangle on met9 | stops, naming the layer |
| `bad_value` | reads the template value `pin.spacing`, which does not exist | stops, naming the value |
| `off_grid` | a coordinate of 0.3125 um | stops, naming the coordinate |
| `contact_fits` | a contact column exactly one contact tall | builds |
| `contact_short` | a contact column one grid step short of a contact | stops |
| `bad_class` | cell class `sram` | stops, naming the class |
| `bad_direction` | a pin of direction `sideways` | stops, naming the direction |
| `bad_use` | a pin of use `reset` | stops, naming the use |
| `pin_between_tracks` | a pin between two horizontal tracks | stops, naming the pin |
| `pin_on_outline` | a pin whose only crossing lies on its bottom edge | stops, naming the pin |
| `pin_contact_out` | a pin whose only crossing lies one grid step inside its bottom edge, so its 0.17 um contact leaves the pin by 0.08 um | stops, naming the pin and the enclosure |
| `pin_labels` | four pins whose centres lie off the crossings, D with its crossing's contact flush with its bottom edge | builds, each label box centred on the nearest crossing whose contact the pin encloses |
| `pin_clock` | CLK with use `clock` | builds, and the LEF gives CLK `USE CLOCK` |
