v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* ldo_discharge.sym  output sink above regulation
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
L 4 -70 -60 70 -60 {}
L 4 70 -60 70 60 {}
L 4 -70 60 70 60 {}
L 4 -70 -60 -70 60 {}
L 7 0 60 0 80 {}
L 7 -90 -20 -70 -20 {}
L 7 -90 20 -70 20 {}
L 7 70 0 90 0 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -92.5 -22.5 -87.5 -17.5 {name=onb dir=in}
B 5 87.5 -2.5 92.5 2.5 {name=vout dir=inout}
B 5 -92.5 17.5 -87.5 22.5 {name=dsense dir=in}
T {vss} -8 43 0 0 0.2 0.2 {}
T {onb} -65 -26 0 0 0.2 0.2 {}
T {vout} 65 -6 0 1 0.2 0.2 {}
T {dsense} -65 14 0 0 0.2 0.2 {}
T {@symname} -70 -98 0 0 0.3 0.3 {}
T {@name} 75 -80 0 0 0.2 0.2 {}
