v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {tgff_1 transmission-gate D flip-flop, positive edge; storage nodes m, mb (master) and sb, s (slave)} -240 -500 0 0 0.5 0.5 {}
C {devices/ipin.sym} -160 -420 0 0 {name=p0 lab=D}
C {devices/ipin.sym} -160 -380 0 0 {name=p1 lab=CLK}
C {devices/opin.sym} -160 -340 0 0 {name=p2 lab=Q}
C {devices/iopin.sym} -160 -300 0 0 {name=p3 lab=VPWR}
C {devices/iopin.sym} -160 -260 0 0 {name=p4 lab=VGND}
C {devices/iopin.sym} -160 -220 0 0 {name=p5 lab=VPB}
C {devices/iopin.sym} -160 -180 0 0 {name=p6 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 100 -380 0 0 {name=MP0
L=0.15
W=0.64
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -380 0 0 {name=l0 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 120 -410 0 1 {name=l1 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 120 -350 0 1 {name=l2 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 120 -380 0 1 {name=l3 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 100 -180 0 0 {name=MN0
L=0.15
W=0.42
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -180 0 0 {name=l4 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 120 -210 0 1 {name=l5 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l6 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 120 -180 0 1 {name=l7 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 320 -380 0 0 {name=MP1
L=0.15
W=0.64
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -380 0 0 {name=l8 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 340 -410 0 1 {name=l9 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 340 -350 0 1 {name=l10 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 340 -380 0 1 {name=l11 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 320 -180 0 0 {name=MN1
L=0.15
W=0.42
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -180 0 0 {name=l12 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 340 -210 0 1 {name=l13 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 340 -150 0 1 {name=l14 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 340 -180 0 1 {name=l15 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 540 -380 0 0 {name=MP2
L=0.15
W=0.42
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -380 0 0 {name=l16 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 560 -410 0 1 {name=l17 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 560 -350 0 1 {name=l18 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 560 -380 0 1 {name=l19 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 540 -180 0 0 {name=MN2
L=0.15
W=0.42
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -180 0 0 {name=l20 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 560 -210 0 1 {name=l21 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 560 -150 0 1 {name=l22 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 560 -180 0 1 {name=l23 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 760 -380 0 0 {name=MP3
L=0.15
W=0.64
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -380 0 0 {name=l24 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 780 -410 0 1 {name=l25 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 780 -350 0 1 {name=l26 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 780 -380 0 1 {name=l27 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 760 -180 0 0 {name=MN3
L=0.15
W=0.42
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -180 0 0 {name=l28 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 780 -210 0 1 {name=l29 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 780 -150 0 1 {name=l30 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 780 -180 0 1 {name=l31 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 980 -380 0 0 {name=MP4
L=0.15
W=0.42
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -380 0 0 {name=l32 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1000 -410 0 1 {name=l33 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1000 -350 0 1 {name=l34 sig_type=std_logic lab=mf}
C {devices/lab_pin.sym} 1000 -380 0 1 {name=l35 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 980 -180 0 0 {name=MN4
L=0.15
W=0.42
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -180 0 0 {name=l36 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1000 -210 0 1 {name=l37 sig_type=std_logic lab=mf}
C {devices/lab_pin.sym} 1000 -150 0 1 {name=l38 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1000 -180 0 1 {name=l39 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -380 0 0 {name=MP5
L=0.15
W=0.42
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -380 0 0 {name=l40 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1220 -410 0 1 {name=l41 sig_type=std_logic lab=mf}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=l42 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1220 -380 0 1 {name=l43 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -180 0 0 {name=MN5
L=0.15
W=0.42
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -180 0 0 {name=l44 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1220 -210 0 1 {name=l45 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l46 sig_type=std_logic lab=mf}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l47 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -380 0 0 {name=MP6
L=0.15
W=0.42
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 -380 0 0 {name=l48 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1440 -410 0 1 {name=l49 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1440 -350 0 1 {name=l50 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1440 -380 0 1 {name=l51 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -180 0 0 {name=MN6
L=0.15
W=0.42
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 -180 0 0 {name=l52 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1440 -210 0 1 {name=l53 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1440 -150 0 1 {name=l54 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1440 -180 0 1 {name=l55 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -380 0 0 {name=MP7
L=0.15
W=0.64
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -380 0 0 {name=l56 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1660 -410 0 1 {name=l57 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1660 -350 0 1 {name=l58 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1660 -380 0 1 {name=l59 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -180 0 0 {name=MN7
L=0.15
W=0.42
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -180 0 0 {name=l60 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1660 -210 0 1 {name=l61 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1660 -150 0 1 {name=l62 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1660 -180 0 1 {name=l63 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -380 0 0 {name=MP8
L=0.15
W=0.42
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 -380 0 0 {name=l64 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1880 -410 0 1 {name=l65 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1880 -350 0 1 {name=l66 sig_type=std_logic lab=sf}
C {devices/lab_pin.sym} 1880 -380 0 1 {name=l67 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -180 0 0 {name=MN8
L=0.15
W=0.42
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1840 -180 0 0 {name=l68 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 1880 -210 0 1 {name=l69 sig_type=std_logic lab=sf}
C {devices/lab_pin.sym} 1880 -150 0 1 {name=l70 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1880 -180 0 1 {name=l71 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -380 0 0 {name=MP9
L=0.15
W=0.42
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 -380 0 0 {name=l72 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2100 -410 0 1 {name=l73 sig_type=std_logic lab=sf}
C {devices/lab_pin.sym} 2100 -350 0 1 {name=l74 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 2100 -380 0 1 {name=l75 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -180 0 0 {name=MN9
L=0.15
W=0.42
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2060 -180 0 0 {name=l76 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 2100 -210 0 1 {name=l77 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 2100 -150 0 1 {name=l78 sig_type=std_logic lab=sf}
C {devices/lab_pin.sym} 2100 -180 0 1 {name=l79 sig_type=std_logic lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -380 0 0 {name=MP10
L=0.15
W=1
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 -380 0 0 {name=l80 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 2320 -410 0 1 {name=l81 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2320 -350 0 1 {name=l82 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2320 -380 0 1 {name=l83 sig_type=std_logic lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -180 0 0 {name=MN10
L=0.15
W=0.65
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 -180 0 0 {name=l84 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 2320 -210 0 1 {name=l85 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2320 -150 0 1 {name=l86 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2320 -180 0 1 {name=l87 sig_type=std_logic lab=VNB}
