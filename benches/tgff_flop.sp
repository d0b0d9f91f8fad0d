* tgff_1 flop bench
* Written by benches/tgff_corners.tcl --deck, which also runs it at every process corner

* Place the cell with a 5 fF load and drive it with 100 ps ramps
xdut d clk q vpwr 0 vpwr 0 tgff_1
cload q 0 5f
vsupply vpwr 0 {vdd}
vd d 0 pwl(0 0 11n 0 11.1n {vdd} 17.5n {vdd} 17.6n 0 18.5n 0 18.6n {vdd} 21n {vdd} 21.1n 0 22n 0 22.1n {vdd} 23n {vdd} 23.1n 0 31n 0 31.1n {vdd} 37.5n {vdd} 37.6n 0 38.5n 0 38.6n {vdd} 42n {vdd} 42.1n 0 43n 0 43.1n {vdd} 57.5n {vdd} 57.6n 0 58.5n 0 58.6n {vdd} 61n {vdd} 61.1n 0 82n 0 82.1n {vdd} 83n {vdd} 83.1n 0 97.5n 0 97.6n {vdd} 98.5n {vdd} 98.6n 0 107.5n 0 107.6n {vdd} 108.5n {vdd} 108.6n 0 111n 0 111.1n {vdd} 122n {vdd} 122.1n 0 123n 0 123.1n {vdd} 137.5n {vdd} 137.6n 0 138.5n 0 138.6n {vdd} 152n {vdd} 152.1n 0 153n 0 153.1n {vdd} 161n {vdd} 161.1n 0 171n 0 171.1n {vdd} 177.5n {vdd} 177.6n 0 178.5n 0 178.6n {vdd} 181n {vdd} 181.1n 0 192n 0 192.1n {vdd} 193n {vdd} 193.1n 0)
vclk clk 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n {vdd} 20n {vdd} 20.1n 0 25n 0 25.1n {vdd} 30n {vdd} 30.1n 0 35n 0 35.1n {vdd} 40n {vdd} 40.1n 0 45n 0 45.1n {vdd} 50n {vdd} 50.1n 0 55n 0 55.1n {vdd} 60n {vdd} 60.1n 0 65n 0 65.1n {vdd} 70n {vdd} 70.1n 0 75n 0 75.1n {vdd} 80n {vdd} 80.1n 0 85n 0 85.1n {vdd} 90n {vdd} 90.1n 0 95n 0 95.1n {vdd} 100n {vdd} 100.1n 0 105n 0 105.1n {vdd} 110n {vdd} 110.1n 0 115n 0 115.1n {vdd} 120n {vdd} 120.1n 0 125n 0 125.1n {vdd} 130n {vdd} 130.1n 0 135n 0 135.1n {vdd} 140n {vdd} 140.1n 0 145n 0 145.1n {vdd} 150n {vdd} 150.1n 0 155n 0 155.1n {vdd} 160n {vdd} 160.1n 0 165n 0 165.1n {vdd} 170n {vdd} 170.1n 0 175n 0 175.1n {vdd} 180n {vdd} 180.1n 0 185n 0 185.1n {vdd} 190n {vdd} 190.1n 0 195n 0 195.1n {vdd} 200n {vdd} 200.1n 0)

.tran 10p 205n

* Sample Q before each next rising edge and count the samples off their rail
.meas tran s0 find v(q) at=14.9n
.meas tran w0 param='abs(s0 - 0*vdd) > 0.1*vdd ? 1 : 0'
.meas tran s1 find v(q) at=24.9n
.meas tran w1 param='abs(s1 - 1*vdd) > 0.1*vdd ? 1 : 0'
.meas tran s2 find v(q) at=34.9n
.meas tran w2 param='abs(s2 - 0*vdd) > 0.1*vdd ? 1 : 0'
.meas tran s3 find v(q) at=44.9n
.meas tran w3 param='abs(s3 - 1*vdd) > 0.1*vdd ? 1 : 0'
.meas tran s4 find v(q) at=54.9n
.meas tran w4 param='abs(s4 - 1*vdd) > 0.1*vdd ? 1 : 0'
.meas tran s5 find v(q) at=64.9n
.meas tran w5 param='abs(s5 - 1*vdd) > 0.1*vdd ? 1 : 0'
.meas tran s6 find v(q) at=74.9n
.meas tran w6 param='abs(s6 - 0*vdd) > 0.1*vdd ? 1 : 0'
.meas tran s7 find v(q) at=84.9n
.meas tran w7 param='abs(s7 - 0*vdd) > 0.1*vdd ? 1 : 0'
.meas tran s8 find v(q) at=94.9n
.meas tran w8 param='abs(s8 - 0*vdd) > 0.1*vdd ? 1 : 0'
.meas tran s9 find v(q) at=104.9n
.meas tran w9 param='abs(s9 - 0*vdd) > 0.1*vdd ? 1 : 0'
.meas tran s10 find v(q) at=114.9n
.meas tran w10 param='abs(s10 - 0*vdd) > 0.1*vdd ? 1 : 0'
.meas tran s11 find v(q) at=124.9n
.meas tran w11 param='abs(s11 - 1*vdd) > 0.1*vdd ? 1 : 0'
.meas tran s12 find v(q) at=134.9n
.meas tran w12 param='abs(s12 - 1*vdd) > 0.1*vdd ? 1 : 0'
.meas tran s13 find v(q) at=144.9n
.meas tran w13 param='abs(s13 - 1*vdd) > 0.1*vdd ? 1 : 0'
.meas tran s14 find v(q) at=154.9n
.meas tran w14 param='abs(s14 - 1*vdd) > 0.1*vdd ? 1 : 0'
.meas tran s15 find v(q) at=164.9n
.meas tran w15 param='abs(s15 - 1*vdd) > 0.1*vdd ? 1 : 0'
.meas tran s16 find v(q) at=174.9n
.meas tran w16 param='abs(s16 - 0*vdd) > 0.1*vdd ? 1 : 0'
.meas tran s17 find v(q) at=184.9n
.meas tran w17 param='abs(s17 - 1*vdd) > 0.1*vdd ? 1 : 0'
.meas tran s18 find v(q) at=194.9n
.meas tran w18 param='abs(s18 - 0*vdd) > 0.1*vdd ? 1 : 0'
.meas tran s19 find v(q) at=204.9n
.meas tran w19 param='abs(s19 - 0*vdd) > 0.1*vdd ? 1 : 0'
.meas tran wrong_samples param='w0+w1+w2+w3+w4+w5+w6+w7+w8+w9+w10+w11+w12+w13+w14+w15+w16+w17+w18+w19'

* Find the largest Q excursion from its rail between edges, as a share of the supply
.meas tran hi0 max v(q) from=7n to=15n
.meas tran lo0 min v(q) from=7n to=15n
.meas tran x0 param='max(abs(hi0 - 0*vdd), abs(lo0 - 0*vdd))/vdd'
.meas tran hi1 max v(q) from=17n to=25n
.meas tran lo1 min v(q) from=17n to=25n
.meas tran x1 param='max(abs(hi1 - 1*vdd), abs(lo1 - 1*vdd))/vdd'
.meas tran m1 param='max(x0, x1)'
.meas tran hi2 max v(q) from=27n to=35n
.meas tran lo2 min v(q) from=27n to=35n
.meas tran x2 param='max(abs(hi2 - 0*vdd), abs(lo2 - 0*vdd))/vdd'
.meas tran m2 param='max(m1, x2)'
.meas tran hi3 max v(q) from=37n to=45n
.meas tran lo3 min v(q) from=37n to=45n
.meas tran x3 param='max(abs(hi3 - 1*vdd), abs(lo3 - 1*vdd))/vdd'
.meas tran m3 param='max(m2, x3)'
.meas tran hi4 max v(q) from=47n to=55n
.meas tran lo4 min v(q) from=47n to=55n
.meas tran x4 param='max(abs(hi4 - 1*vdd), abs(lo4 - 1*vdd))/vdd'
.meas tran m4 param='max(m3, x4)'
.meas tran hi5 max v(q) from=57n to=65n
.meas tran lo5 min v(q) from=57n to=65n
.meas tran x5 param='max(abs(hi5 - 1*vdd), abs(lo5 - 1*vdd))/vdd'
.meas tran m5 param='max(m4, x5)'
.meas tran hi6 max v(q) from=67n to=75n
.meas tran lo6 min v(q) from=67n to=75n
.meas tran x6 param='max(abs(hi6 - 0*vdd), abs(lo6 - 0*vdd))/vdd'
.meas tran m6 param='max(m5, x6)'
.meas tran hi7 max v(q) from=77n to=85n
.meas tran lo7 min v(q) from=77n to=85n
.meas tran x7 param='max(abs(hi7 - 0*vdd), abs(lo7 - 0*vdd))/vdd'
.meas tran m7 param='max(m6, x7)'
.meas tran hi8 max v(q) from=87n to=95n
.meas tran lo8 min v(q) from=87n to=95n
.meas tran x8 param='max(abs(hi8 - 0*vdd), abs(lo8 - 0*vdd))/vdd'
.meas tran m8 param='max(m7, x8)'
.meas tran hi9 max v(q) from=97n to=105n
.meas tran lo9 min v(q) from=97n to=105n
.meas tran x9 param='max(abs(hi9 - 0*vdd), abs(lo9 - 0*vdd))/vdd'
.meas tran m9 param='max(m8, x9)'
.meas tran hi10 max v(q) from=107n to=115n
.meas tran lo10 min v(q) from=107n to=115n
.meas tran x10 param='max(abs(hi10 - 0*vdd), abs(lo10 - 0*vdd))/vdd'
.meas tran m10 param='max(m9, x10)'
.meas tran hi11 max v(q) from=117n to=125n
.meas tran lo11 min v(q) from=117n to=125n
.meas tran x11 param='max(abs(hi11 - 1*vdd), abs(lo11 - 1*vdd))/vdd'
.meas tran m11 param='max(m10, x11)'
.meas tran hi12 max v(q) from=127n to=135n
.meas tran lo12 min v(q) from=127n to=135n
.meas tran x12 param='max(abs(hi12 - 1*vdd), abs(lo12 - 1*vdd))/vdd'
.meas tran m12 param='max(m11, x12)'
.meas tran hi13 max v(q) from=137n to=145n
.meas tran lo13 min v(q) from=137n to=145n
.meas tran x13 param='max(abs(hi13 - 1*vdd), abs(lo13 - 1*vdd))/vdd'
.meas tran m13 param='max(m12, x13)'
.meas tran hi14 max v(q) from=147n to=155n
.meas tran lo14 min v(q) from=147n to=155n
.meas tran x14 param='max(abs(hi14 - 1*vdd), abs(lo14 - 1*vdd))/vdd'
.meas tran m14 param='max(m13, x14)'
.meas tran hi15 max v(q) from=157n to=165n
.meas tran lo15 min v(q) from=157n to=165n
.meas tran x15 param='max(abs(hi15 - 1*vdd), abs(lo15 - 1*vdd))/vdd'
.meas tran m15 param='max(m14, x15)'
.meas tran hi16 max v(q) from=167n to=175n
.meas tran lo16 min v(q) from=167n to=175n
.meas tran x16 param='max(abs(hi16 - 0*vdd), abs(lo16 - 0*vdd))/vdd'
.meas tran m16 param='max(m15, x16)'
.meas tran hi17 max v(q) from=177n to=185n
.meas tran lo17 min v(q) from=177n to=185n
.meas tran x17 param='max(abs(hi17 - 1*vdd), abs(lo17 - 1*vdd))/vdd'
.meas tran m17 param='max(m16, x17)'
.meas tran hi18 max v(q) from=187n to=195n
.meas tran lo18 min v(q) from=187n to=195n
.meas tran x18 param='max(abs(hi18 - 0*vdd), abs(lo18 - 0*vdd))/vdd'
.meas tran m18 param='max(m17, x18)'
.meas tran hi19 max v(q) from=197n to=205n
.meas tran lo19 min v(q) from=197n to=205n
.meas tran x19 param='max(abs(hi19 - 0*vdd), abs(lo19 - 0*vdd))/vdd'
.meas tran q_excursion_ratio param='max(m18, x19)'

.end
