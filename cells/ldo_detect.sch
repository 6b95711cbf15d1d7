v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* ldo_detect.sch  overshoot detector for the output discharge
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Pair} -60 -220 0 0 0.45 0.45 {layer=4}
T {2/2 on vfb against 4/2 on vref, drawn
as a common centroid of 1 um fingers:
the sides balance about 25 mV above
vref (25 to 34 mV extracted), vout
about 2% high} -60 -40 0 0 0.25 0.25 {layer=8}
T {Tail} 60 120 0 0 0.45 0.45 {layer=4}
T {0.42/8 on vbn, 0.07 uA by W/L at tt:
its own tail, so the replica
kick of ldo_ota cannot reach it} 240 180 0 0 0.25 0.25 {layer=8}
T {Loads and copies} 380 -560 0 0 0.45 0.45 {layer=4}
T {2/2 diodes and 0.84/2 copies at
0.42 of each side: 4 um2 diodes for
matching at 0.1 uA, where the sizing
report puts the trip's spread at
6.4 mV sigma at vfb} 380 -520 0 0 0.25 0.25 {layer=8}
T {dsense rails high once I(vfb side)
tops I(vref side)} 620 40 0 0 0.25 0.25 {layer=8}
T {Clamp} 1480 -220 0 0 0.45 0.45 {layer=4}
T {ml at twice the vfb-side copy:
z rises only while vfb is under
vref. mz 0.42/0.15 lvt is the
smallest diode, and mcl at 10 x
holds dsense low against the
Miller capacitor of the sink
while vout ramps up} 1480 -180 0 0 0.25 0.25 {layer=8}
C {iopin.sym} -300 -600 0 1 {name=p1 lab=vin}
C {iopin.sym} -300 -560 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 -520 0 0 {name=p3 lab=vbn}
C {ipin.sym} -300 -480 0 0 {name=p4 lab=vfb}
C {ipin.sym} -300 -440 0 0 {name=p5 lab=vref}
C {opin.sym} -200 -400 0 0 {name=p6 lab=dsense}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=mc L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=vin}
C {lab_pin.sym} 20 -400 0 0 {name=l2 lab=vin}
C {lab_pin.sym} -20 -400 0 0 {name=l3 lab=na}
C {lab_pin.sym} 20 -370 0 0 {name=l4 lab=na}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=me L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l5 lab=vin}
C {lab_pin.sym} 320 -400 0 0 {name=l6 lab=vin}
C {lab_pin.sym} 280 -400 0 0 {name=l7 lab=nb}
C {lab_pin.sym} 320 -370 0 0 {name=l8 lab=nb}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=mf L=2 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -430 0 0 {name=l9 lab=vin}
C {lab_pin.sym} 520 -400 0 0 {name=l10 lab=vin}
C {lab_pin.sym} 480 -400 0 0 {name=l11 lab=nb}
C {lab_pin.sym} 520 -370 0 0 {name=l12 lab=ngb}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=md1 L=2 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -430 0 0 {name=l13 lab=vin}
C {lab_pin.sym} 720 -400 0 0 {name=l14 lab=vin}
C {lab_pin.sym} 680 -400 0 0 {name=l15 lab=na}
C {lab_pin.sym} 720 -370 0 0 {name=l16 lab=dsense}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=mi L=2 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 0 {name=l21 lab=vin}
C {lab_pin.sym} 1120 -400 0 0 {name=l22 lab=vin}
C {lab_pin.sym} 1080 -400 0 0 {name=l23 lab=na}
C {lab_pin.sym} 1120 -370 0 0 {name=l24 lab=nga}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=mk L=2 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 0 {name=l25 lab=vin}
C {lab_pin.sym} 1320 -400 0 0 {name=l26 lab=vin}
C {lab_pin.sym} 1280 -400 0 0 {name=l27 lab=nb}
C {lab_pin.sym} 1320 -370 0 0 {name=l28 lab=z}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=ma L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l29 lab=na}
C {lab_pin.sym} -20 -100 0 0 {name=l30 lab=vfb}
C {lab_pin.sym} 20 -70 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 20 -100 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -100 0 0 {name=mb L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l33 lab=nb}
C {lab_pin.sym} 280 -100 0 0 {name=l34 lab=vref}
C {lab_pin.sym} 320 -70 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 320 -100 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=mg L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -130 0 0 {name=l37 lab=ngb}
C {lab_pin.sym} 480 -100 0 0 {name=l38 lab=ngb}
C {lab_pin.sym} 520 -70 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 520 -100 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=mh1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l41 lab=dsense}
C {lab_pin.sym} 680 -100 0 0 {name=l42 lab=ngb}
C {lab_pin.sym} 720 -70 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 720 -100 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=mj L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 0 {name=l49 lab=nga}
C {lab_pin.sym} 1080 -100 0 0 {name=l50 lab=nga}
C {lab_pin.sym} 1120 -70 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1120 -100 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=ml L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 0 {name=l53 lab=z}
C {lab_pin.sym} 1280 -100 0 0 {name=l54 lab=nga}
C {lab_pin.sym} 1320 -70 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1320 -100 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 200 0 0 {name=mt L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 170 0 0 {name=l57 lab=tail}
C {lab_pin.sym} 130 200 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 170 230 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 170 200 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 200 0 0 {name=mz L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l61 lab=z}
C {lab_pin.sym} 1480 200 0 0 {name=l62 lab=z}
C {lab_pin.sym} 1520 230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 200 0 0 {name=mcl L=0.15 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 170 0 0 {name=l65 lab=dsense}
C {lab_pin.sym} 1680 200 0 0 {name=l66 lab=z}
C {lab_pin.sym} 1720 230 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1720 200 0 0 {name=l68 lab=vss}
