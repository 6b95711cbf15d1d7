v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* ldo_detect.sym  overshoot detector for the output discharge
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
L 4 -70 -100 70 -100 {}
L 4 70 -100 70 100 {}
L 4 -70 100 70 100 {}
L 4 -70 -100 -70 100 {}
L 7 0 -120 0 -100 {}
L 7 0 100 0 120 {}
L 7 -90 -60 -70 -60 {}
L 7 -90 -20 -70 -20 {}
L 7 -90 20 -70 20 {}
L 7 70 0 90 0 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vin dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 -92.5 -62.5 -87.5 -57.5 {name=vbn dir=in}
B 5 -92.5 -22.5 -87.5 -17.5 {name=vfb dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=vref dir=in}
B 5 87.5 -2.5 92.5 2.5 {name=dsense dir=out}
T {vin} -8 -95 0 0 0.2 0.2 {}
T {vss} -8 83 0 0 0.2 0.2 {}
T {vbn} -65 -66 0 0 0.2 0.2 {}
T {vfb} -65 -26 0 0 0.2 0.2 {}
T {vref} -65 14 0 0 0.2 0.2 {}
T {dsense} 65 -6 0 1 0.2 0.2 {}
T {@symname} -70 -138 0 0 0.3 0.3 {}
T {@name} 75 -120 0 0 0.2 0.2 {}
