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
B 4 -60 -80 60 80 {}
L 4 -60 -40 -80 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=A dir=in}
T {A} -55 -47 0 0 0.2 0.2 {}
L 4 -60 0 -80 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=B dir=in}
T {B} -55 -7 0 0 0.2 0.2 {}
L 4 -60 40 -80 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=C dir=in}
T {C} -55 33 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=X dir=out}
T {X} 55 -7 0 1 0.2 0.2 {}
L 4 -20 -80 -20 -100 {}
B 5 -22.5 -102.5 -17.5 -97.5 {name=VPWR dir=inout}
T {VPWR} -25 -75 0 0 0.2 0.2 {}
L 4 -20 80 -20 100 {}
B 5 -22.5 97.5 -17.5 102.5 {name=VGND dir=inout}
T {VGND} -25 63 0 0 0.2 0.2 {}
L 4 20 -80 20 -100 {}
B 5 17.5 -102.5 22.5 -97.5 {name=VPB dir=inout}
T {VPB} 15 -75 0 0 0.2 0.2 {}
L 4 20 80 20 100 {}
B 5 17.5 97.5 22.5 102.5 {name=VNB dir=inout}
T {VNB} 15 63 0 0 0.2 0.2 {}
T {@symname} -55 105 0 0 0.25 0.25 {}
T {@name} -55 -115 0 0 0.25 0.25 {}
