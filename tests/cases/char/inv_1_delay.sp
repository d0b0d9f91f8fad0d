* inv_1 delay at one table point

* Drive A with a 0.25 ns ramp (0.15 ns from 20 to 80 %) into 8 fF
xdut a y vpwr 0 vpwr 0 inv_1
cload y 0 8f
vsupply vpwr 0 1.8
va a 0 pwl(0 0 1n 0 1.25n 1.8 5n 1.8 5.25n 0)

.temp 25
.tran 0.5p 9n 0 0.5p

* Time Y from A at half the supply
.meas tran fall_delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.meas tran rise_delay trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1

.end
