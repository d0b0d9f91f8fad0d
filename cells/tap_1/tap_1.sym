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
L 4 0 -40 0 -60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VPWR dir=inout}
T {VPWR} -5 -35 0 0 0.2 0.2 {}
L 4 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=VGND dir=inout}
T {VGND} -5 23 0 0 0.2 0.2 {}
T {@symname} -55 65 0 0 0.25 0.25 {}
T {@name} -55 -75 0 0 0.25 0.25 {}
