v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* ldo_pass.sym  pass device and its current replica
* ==============================================================================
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
L 7 -70 0 -50 0 {}
L 7 0 40 0 60 {}
L 7 -40 40 -40 60 {}
L 7 50 0 70 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vin dir=inout}
B 5 -42.5 57.5 -37.5 62.5 {name=vss dir=inout}
B 5 -72.5 -2.5 -67.5 2.5 {name=gate dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=vout dir=inout}
B 5 67.5 -2.5 72.5 2.5 {name=isense dir=out}
T {vin} -8 -35 0 0 0.2 0.2 {}
T {gate} -45 -6 0 0 0.2 0.2 {}
T {vss} -48 23 0 0 0.2 0.2 {}
T {vout} -8 23 0 0 0.2 0.2 {}
T {isense} 45 -6 0 1 0.2 0.2 {}
T {@symname} -50 -78 0 0 0.3 0.3 {}
T {@name} 55 -60 0 0 0.2 0.2 {}
