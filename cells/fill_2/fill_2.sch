v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {fill_2 filler} -240 -500 0 0 0.5 0.5 {}
C {devices/iopin.sym} -160 -420 0 0 {name=p0 lab=VPWR}
C {devices/iopin.sym} -160 -380 0 0 {name=p1 lab=VGND}
C {devices/iopin.sym} -160 -340 0 0 {name=p2 lab=VPB}
C {devices/iopin.sym} -160 -300 0 0 {name=p3 lab=VNB}
