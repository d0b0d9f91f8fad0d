v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {conb_1 tie high and low} -240 -500 0 0 0.5 0.5 {}
C {devices/opin.sym} -160 -420 0 0 {name=p0 lab=HI}
C {devices/opin.sym} -160 -380 0 0 {name=p1 lab=LO}
C {devices/iopin.sym} -160 -340 0 0 {name=p2 lab=VPWR}
C {devices/iopin.sym} -160 -300 0 0 {name=p3 lab=VGND}
C {devices/iopin.sym} -160 -260 0 0 {name=p4 lab=VPB}
C {devices/iopin.sym} -160 -220 0 0 {name=p5 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 100 -380 0 0 {name=MP0
L=0.15
W=0.42
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -380 0 0 {name=l0 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 120 -410 0 1 {name=l1 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 120 -350 0 1 {name=l2 sig_type=std_logic lab=HI}
C {devices/lab_pin.sym} 120 -380 0 1 {name=l3 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 100 -180 0 0 {name=MN0
L=0.15
W=0.42
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -180 0 0 {name=l4 sig_type=std_logic lab=HI}
C {devices/lab_pin.sym} 120 -210 0 1 {name=l5 sig_type=std_logic lab=LO}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l6 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 120 -180 0 1 {name=l7 sig_type=std_logic lab=VNB}
