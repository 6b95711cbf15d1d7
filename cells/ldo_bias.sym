v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* ldo_bias.sym
* Beta-multiplier bias, start-up, slew boost and gate hold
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
L 4 -70 -100 70 -100 {}
L 4 70 -100 70 100 {}
L 4 -70 100 70 100 {}
L 4 -70 -100 -70 100 {}
L 7 -20 -120 -20 -100 {}
L 7 0 100 0 120 {}
L 7 20 -120 20 -100 {}
L 7 -90 -40 -70 -40 {}
L 7 -90 0 -70 0 {}
L 7 -90 40 -70 40 {}
L 7 70 -20 90 -20 {}
L 7 70 20 90 20 {}
B 5 -22.5 -122.5 -17.5 -117.5 {name=vin dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 17.5 -122.5 22.5 -117.5 {name=vaux dir=inout}
B 5 -92.5 -42.5 -87.5 -37.5 {name=on dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=onb dir=in}
B 5 -92.5 37.5 -87.5 42.5 {name=vout dir=in}
B 5 87.5 17.5 92.5 22.5 {name=gate dir=inout}
B 5 87.5 -22.5 92.5 -17.5 {name=vbn dir=out}
T {vin} -28 -95 0 0 0.2 0.2 {}
T {vss} -8 83 0 0 0.2 0.2 {}
T {vaux} 10 -95 0 0 0.2 0.2 {}
T {on} -65 -46 0 0 0.2 0.2 {}
T {onb} -65 -6 0 0 0.2 0.2 {}
T {vout} -65 34 0 0 0.2 0.2 {}
T {gate} 65 14 0 1 0.2 0.2 {}
T {vbn} 65 -26 0 1 0.2 0.2 {}
T {@symname} -70 -138 0 0 0.3 0.3 {}
T {@name} 75 -120 0 0 0.2 0.2 {}
