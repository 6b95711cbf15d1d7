v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* ldo_discharge.sch  output sink and pass-gate pull-up above regulation
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Sink} -60 -220 0 0 0.45 0.45 {layer=4}
T {4/0.5: over 0.5 mA with dsense
near vin, about 60 uS at 2 uA,
which puts the second pole of
its loop above 90 kHz} 60 -200 0 0 0.25 0.25 {layer=8}
T {3 x 20 x 20 um, 2.4 pF Miller
capacitor, bottom plate on vout:
sets the sink loop near 30 kHz} 300 -120 0 0 0.25 0.25 {layer=8}
T {Gate pull-up} 640 -520 0 0 0.45 0.45 {layer=4}
T {dup at 0.15 um lengths for speed,
3 x into a 1/0.3 pfet diode and
10 x onto h; 0.3 um pfets keep the
leakage of mpu under the 0.42/8
sink of h at 85 C} 640 -480 0 0 0.25 0.25 {layer=8}
T {2/0.15 follower from vin: it lifts
the gate to about vin - Vt, near
cut-off of the pass device, and no
further, so the rise of the gate
pushes little charge into vout
through the Miller capacitor} 1260 -160 0 0 0.25 0.25 {layer=8}
T {Off while en is low} 640 120 0 0 0.45 0.45 {layer=4}
C {iopin.sym} -300 -600 0 1 {name=p1 lab=vin}
C {iopin.sym} -300 -560 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 -520 0 0 {name=p3 lab=vbn}
C {ipin.sym} -300 -480 0 0 {name=p4 lab=onb}
C {iopin.sym} -300 -440 0 1 {name=p5 lab=vout}
C {iopin.sym} -300 -400 0 1 {name=p6 lab=gate}
C {ipin.sym} -300 -360 0 0 {name=p7 lab=dsense}
C {ipin.sym} -300 -320 0 0 {name=p8 lab=dup}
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
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=mdu L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l11 lab=dup}
C {lab_pin.sym} 680 -100 0 0 {name=l12 lab=dup}
C {lab_pin.sym} 720 -70 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 720 -100 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=mn L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l15 lab=p}
C {lab_pin.sym} 880 -100 0 0 {name=l16 lab=dup}
C {lab_pin.sym} 920 -70 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 920 -100 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=mpl L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l19 lab=vin}
C {lab_pin.sym} 920 -400 0 0 {name=l20 lab=vin}
C {lab_pin.sym} 880 -400 0 0 {name=l21 lab=p}
C {lab_pin.sym} 920 -370 0 0 {name=l22 lab=p}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=mpu L=0.3 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 0 {name=l23 lab=vin}
C {lab_pin.sym} 1120 -400 0 0 {name=l24 lab=vin}
C {lab_pin.sym} 1080 -400 0 0 {name=l25 lab=p}
C {lab_pin.sym} 1120 -370 0 0 {name=l26 lab=h}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=mhs L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 0 {name=l27 lab=h}
C {lab_pin.sym} 1080 -100 0 0 {name=l28 lab=vbn}
C {lab_pin.sym} 1120 -70 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1120 -100 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -250 0 0 {name=mnu L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -280 0 0 {name=l31 lab=vin}
C {lab_pin.sym} 1280 -250 0 0 {name=l32 lab=h}
C {lab_pin.sym} 1320 -220 0 0 {name=l33 lab=gate}
C {lab_pin.sym} 1320 -250 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=mod L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l35 lab=dsense}
C {lab_pin.sym} 680 200 0 0 {name=l36 lab=onb}
C {lab_pin.sym} 720 230 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 720 200 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=moh L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l39 lab=h}
C {lab_pin.sym} 880 200 0 0 {name=l40 lab=onb}
C {lab_pin.sym} 920 230 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l42 lab=vss}
