v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* ldo_cc.sym
* Miller compensation capacitor, ten MIM units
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
L 7 0 40 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=top dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=bot dir=inout}
T {top} -8 -35 0 0 0.2 0.2 {}
T {bot} -8 23 0 0 0.2 0.2 {}
T {@symname} -50 -78 0 0 0.3 0.3 {}
T {@name} 55 -60 0 0 0.2 0.2 {}
