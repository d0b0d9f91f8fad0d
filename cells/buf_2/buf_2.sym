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
B 4 -60 -40 60 40 {}
L 4 -60 0 -80 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=in}
T {A} -55 -7 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=X dir=out}
T {X} 55 -7 0 1 0.2 0.2 {}
L 4 -20 -40 -20 -60 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VPWR dir=inout}
T {VPWR} -25 -35 0 0 0.2 0.2 {}
L 4 -20 40 -20 60 {}
B 5 -22.5 57.5 -17.5 62.5 {name=VGND dir=inout}
T {VGND} -25 23 0 0 0.2 0.2 {}
L 4 20 -40 20 -60 {}
B 5 17.5 -62.5 22.5 -57.5 {name=VPB dir=inout}
T {VPB} 15 -35 0 0 0.2 0.2 {}
L 4 20 40 20 60 {}
B 5 17.5 57.5 22.5 62.5 {name=VNB dir=inout}
T {VNB} 15 23 0 0 0.2 0.2 {}
T {@symname} -55 65 0 0 0.25 0.25 {}
T {@name} -55 -75 0 0 0.25 0.25 {}
