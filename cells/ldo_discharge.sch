v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* ldo_discharge.sch  output sink above regulation
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Sink} -60 -220 0 0 0.45 0.45 {layer=4}
T {4/0.5: about 80 uA with dsense at
0.9 V, and about 60 uS at 2 uA,
which puts the second pole of its
loop (gm over 100 pF) above 90 kHz} 60 -200 0 0 0.25 0.25 {layer=8}
T {3 x 20 x 20 um, 2.4 pF Miller
capacitor, bottom plate on vout:
the sink loop crosses near 30 kHz} 300 -120 0 0 0.25 0.25 {layer=8}
T {Off while en is low} 640 -220 0 0 0.45 0.45 {layer=4}
T {0.42/0.15 on onb: the smallest
switch that holds dsense at vss,
since only the detector's copies
drive it} 760 -180 0 0 0.25 0.25 {layer=8}
C {iopin.sym} -300 -600 0 1 {name=p1 lab=vss}
C {ipin.sym} -300 -560 0 0 {name=p2 lab=onb}
C {iopin.sym} -300 -520 0 1 {name=p3 lab=vout}
C {ipin.sym} -300 -480 0 0 {name=p4 lab=dsense}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=mpd L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vout}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=dsense}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -200 0 0 {name=cm1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 0 {name=l5 lab=dsense}
C {lab_pin.sym} 300 -170 0 0 {name=l6 lab=vout}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -200 0 0 {name=cm2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -230 0 0 {name=l7 lab=dsense}
C {lab_pin.sym} 400 -170 0 0 {name=l8 lab=vout}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -200 0 0 {name=cm3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -230 0 0 {name=l9 lab=dsense}
C {lab_pin.sym} 500 -170 0 0 {name=l10 lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=mod L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l11 lab=dsense}
C {lab_pin.sym} 680 -100 0 0 {name=l12 lab=onb}
C {lab_pin.sym} 720 -70 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 720 -100 0 0 {name=l14 lab=vss}
