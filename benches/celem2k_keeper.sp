* celem2k_1 keeper fight

* Place the cell with a 10 fF load
xdut a b y vpwr 0 vpwr 0 celem2k_1
cload y 0 10f
vsupply vpwr 0 {vdd}

* Drive the inputs with 50 ps ramps
* A rises, B completes the rise, B drops, A completes the fall, then the same with A and B swapped.
* Each edge that changes Y is followed by 5 ns of settling before the next hold window.
va a 0 pwl(0 0 1n 0 1.05n {vdd} 16n {vdd} 16.05n 0 26n 0 26.05n {vdd} 31n {vdd} 31.05n 0)
vb b 0 pwl(0 0 6n 0 6.05n {vdd} 11n {vdd} 11.05n 0 21n 0 21.05n {vdd} 36n {vdd} 36.05n 0)

.tran 5p 41n

* Time Y from the last input in each order
.meas tran rise_after_b trig v(b) val='vdd/2' td=5n rise=1 targ v(y) val='vdd/2' td=5n rise=1
.meas tran rise_after_a trig v(a) val='vdd/2' td=25n rise=1 targ v(y) val='vdd/2' td=25n rise=1
.meas tran fall_after_a trig v(a) val='vdd/2' td=15n fall=1 targ v(y) val='vdd/2' td=15n fall=1
.meas tran fall_after_b trig v(b) val='vdd/2' td=35n fall=1 targ v(y) val='vdd/2' td=35n fall=1
.meas tran y_rise_ns param='max(rise_after_a, rise_after_b)*1e9'
.meas tran y_fall_ns param='max(fall_after_a, fall_after_b)*1e9'

* Check the stored levels with the inputs apart, as a share of the supply
* Each window opens at the input edge, so the coupling of that edge onto Y is counted.
.meas tran low_peak_a1b0 max v(y) from=1n to=6n
.meas tran high_dip_a1b0 min v(y) from=11n to=16n
.meas tran low_peak_a0b1 max v(y) from=21n to=26n
.meas tran high_dip_a0b1 min v(y) from=31n to=36n
.meas tran hold_low_ratio param='max(low_peak_a1b0, low_peak_a0b1)/vdd'
.meas tran hold_high_ratio param='min(high_dip_a1b0, high_dip_a0b1)/vdd'

.end
