v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* ldo_bias.sym
* Beta-multiplier bias with start-up and slew boost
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
L 4 -70 -80 70 -80 {}
L 4 70 -80 70 80 {}
L 4 -70 80 70 80 {}
L 4 -70 -80 -70 80 {}
L 7 0 -100 0 -80 {}
L 7 0 80 0 100 {}
L 7 -90 -40 -70 -40 {}
L 7 -90 0 -70 0 {}
L 7 -90 40 -70 40 {}
L 7 70 0 90 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vin dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -92.5 -42.5 -87.5 -37.5 {name=on dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=onb dir=in}
B 5 -92.5 37.5 -87.5 42.5 {name=vout dir=in}
B 5 87.5 -2.5 92.5 2.5 {name=vbn dir=out}
T {vin} -8 -75 0 0 0.2 0.2 {}
T {vss} -8 63 0 0 0.2 0.2 {}
T {on} -65 -46 0 0 0.2 0.2 {}
T {onb} -65 -6 0 0 0.2 0.2 {}
T {vout} -65 34 0 0 0.2 0.2 {}
T {vbn} 65 -6 0 1 0.2 0.2 {}
T {@symname} -70 -118 0 0 0.3 0.3 {}
T {@name} 75 -100 0 0 0.2 0.2 {}
