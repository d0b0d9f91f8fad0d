* tgff_1 setup for rising data at 0.5 ns clock and data slew, swept in 1 ps steps
.temp 25
.param vdd=1.8 s=3e-9
vsupply vpwr 0 {vdd}

* Clock: 20 to 80 % in 0.5 ns, so each ramp lasts 0.8333 ns, rising with mid-points at 0.9167 ns and
* 6.9167 ns; the first edge stores 0
vclk clk 0 pulse(0 {vdd} 0.5n 0.8333n 0.8333n 2.5n 6n)

* Data: its mid-point is s before the second clock mid-point, with the same ramp
vd d 0 pwl(0 0 {6.5n - s} 0 {7.3333n - s} {vdd})
xdut d clk q vpwr 0 vpwr 0 tgff_1
cq q 0 8f

.control
set num_threads=1
tran 1p 9.6n 0 1p
meas tran tq when v(q)=0.9 rise=1 td=6.9167n
let delay = tq - 6.9167e-9
echo "reference = $&delay"
destroy all
let step = 0
repeat @COUNT@
  let s = @START@ + step * 1e-12
  alterparam s = $&s
  reset
  tran 1p 9.6n 0 1p
  meas tran level find v(q) at=9.5n
  if level gt 0.9
    meas tran tq when v(q)=0.9 rise=1 td=6.9167n
    let delay = tq - 6.9167e-9
    echo "sweep $&s $&delay $&level"
  else
    echo "sweep $&s none $&level"
  end
  destroy all
  let step = step + 1
end
.endc
.end
