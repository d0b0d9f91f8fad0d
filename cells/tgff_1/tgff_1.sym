v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -60 60 60 {}
L 4 -60 -20 -80 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=D dir=in}
T {D} -55 -27 0 0 0.2 0.2 {}
L 4 -60 20 -80 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=CLK dir=in}
T {CLK} -55 13 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=Q dir=out}
T {Q} 55 -7 0 1 0.2 0.2 {}
L 4 -20 -60 -20 -80 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VPWR dir=inout}
T {VPWR} -25 -55 0 0 0.2 0.2 {}
L 4 -20 60 -20 80 {}
B 5 -22.5 77.5 -17.5 82.5 {name=VGND dir=inout}
T {VGND} -25 43 0 0 0.2 0.2 {}
L 4 20 -60 20 -80 {}
B 5 17.5 -82.5 22.5 -77.5 {name=VPB dir=inout}
T {VPB} 15 -55 0 0 0.2 0.2 {}
L 4 20 60 20 80 {}
B 5 17.5 77.5 22.5 82.5 {name=VNB dir=inout}
T {VNB} 15 43 0 0 0.2 0.2 {}
T {@symname} -55 85 0 0 0.25 0.25 {}
T {@name} -55 -95 0 0 0.25 0.25 {}
