v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* ldo_divider.sym
* Feedback divider, fourteen xhigh_po units
* ------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -40 50 -40 {}
L 4 50 -40 50 40 {}
L 4 -50 40 50 40 {}
L 4 -50 -40 -50 40 {}
L 7 0 -60 0 -40 {}
L 7 50 0 70 0 {}
L 7 0 40 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vout dir=inout}
B 5 67.5 -2.5 72.5 2.5 {name=vfb dir=out}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {vout} -8 -35 0 0 0.2 0.2 {}
T {vfb} 45 -6 0 1 0.2 0.2 {}
T {vss} -8 23 0 0 0.2 0.2 {}
T {@symname} -50 -78 0 0 0.3 0.3 {}
T {@name} 55 -60 0 0 0.2 0.2 {}
