# Characteriser cases

Inputs for `tests/char.test` and `tests/seq.test`. The table and point cases build their ngspice result rows inside the test, so they have no files here.

| file | expected |
|---|---|
| `cells/badpin_1/badpin_1.arcs` with `badpin/extracted/badpin_1.spice` | fails before any deck is written, naming badpin_1: the description's output Z is not a port of the netlist (Y is) |
| `inv_1_delay.sp` | an inv_1 deck written apart from the characteriser (trigger and target measures, its own source); its delays at 0.15 ns and 8 fF must lie within 2 % of the committed typical Liberty |
| `inv_golden.lib` | the Liberty writer's output for an inverter with made-up tables; it was written by the writer itself, so it guards the format against unintended change and does not prove the first version right (signoff's liberty check does that on the real files) |
| `xor.arcs` | reads, and its arcs are non-unate |
| `unknown.arcs` | fails: the misspelled command `ouput` |
| `garbled.arcs` | fails: a `$` in the function |
| `short_row.arcs` | fails: a state row with one level for two inputs |
| `no_output.arcs` | fails: no output |
| `zero_drive.arcs` | fails: a drive of 0 |
| `flop_edge.arcs` | fails: a clock edge `up` |
| `flop_short.arcs` | fails: a flop line without its next state |
| `flop_key.arcs` | fails: the misspelled flop key `dta` |
| `flop_data.arcs` | fails: a data pin that is no input |
| `flop_slave.arcs` | fails: no slave storage nodes |
| `flop_node.arcs` | fails: a storage node `m-b` that is no name |
| `tied/tied_1.spice` with `tied/tied_1.arcs` | tgff_1's schematic netlist with Q shorted to VGND in place of its output stage; the setup and hold deck stops with an error naming tied_1, because the flop never captures |
| `tgff_1_setup.sp` | a tgff_1 deck written apart from the characteriser (pulse clock, data moved by `alterparam` and `reset`, 1 ps time step), which sweeps the rising data edge in 1 ps steps at 0.15 ns on both pins; its boundary must lie within 3 ps of the committed typical Liberty's setup less the characteriser's guard, the shipped setup must not lie a sweep step or more under it, and rising and falling data differ there by more than 6 ps |
| `limits_missing.toml` | fails: a corner without `vdd` |
| `limits_garbled.toml` | fails: `vdd = 1.8 V` |
| `limits_none.toml` | fails: no `[[corner]]` |

Not covered here: a deck whose ngspice run crashes part way (the log check is tested on text, not on a real crash), and the Verilog models of the cells with no logic.
