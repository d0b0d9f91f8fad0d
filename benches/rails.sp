* Rails of the cells with no logic

* Place each cell on its own supply, VPB and VNB on the rails as in a row
xtap vtap 0 tap_1
xfill1 vfill1 0 vfill1 0 fill_1
xfill2 vfill2 0 vfill2 0 fill_2

* signoff extract joins the VPB and VNB ports of fill_1 and fill_2 to nothing,
* where Magic's own extraction of the same GDS makes them the wells. The wells
* float on 1e15 ohm to ground, so the fill figures hold the rails and the
* wells' coupling between them, not the wells on the rails. tap_1 ties its
* wells to the rails through its own taps.

* Ramp each supply up in 1 ns, then hold it
vtap vtap 0 pwl(0 0 1n {vdd})
vfill1 vfill1 0 pwl(0 0 1n {vdd})
vfill2 vfill2 0 pwl(0 0 1n {vdd})

.tran 1p 4n

* Take the rail capacitance from the charge of the ramp
.meas tran tap_1_charge integ i(vtap) from=0 to=2n
.meas tran fill_1_charge integ i(vfill1) from=0 to=2n
.meas tran fill_2_charge integ i(vfill2) from=0 to=2n
.meas tran tap_1_rail_ff param='-tap_1_charge/vdd*1e15'
.meas tran fill_1_rail_ff param='-fill_1_charge/vdd*1e15'
.meas tran fill_2_rail_ff param='-fill_2_charge/vdd*1e15'

* Take the current between the rails once the supply is steady, either sign
.meas tran tap_1_current avg i(vtap) from=3n to=4n
.meas tran fill_1_current avg i(vfill1) from=3n to=4n
.meas tran fill_2_current avg i(vfill2) from=3n to=4n
.meas tran tap_1_rail_pa param='abs(tap_1_current)*1e12'
.meas tran fill_1_rail_pa param='abs(fill_1_current)*1e12'
.meas tran fill_2_rail_pa param='abs(fill_2_current)*1e12'

.end
