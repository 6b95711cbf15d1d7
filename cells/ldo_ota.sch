v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* ldo_ota.sch  error amplifier with replica kick of its tail
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Mirror} -200 -380 0 0 0.45 0.45 {layer=4}
T {20/8 in 10 fingers of 2 um:
160 um2 for offset,
weak inversion} 580 -420 0 0 0.25 0.25 {layer=8}
T {Input pair} -200 -200 0 0 0.45 0.45 {layer=4}
T {5/8 in 4 fingers of 1.25 um:
40 um2 for offset, gm/ID near 20,
one finger a centroid quadrant} 660 -150 0 0 0.25 0.25 {layer=8}
T {Tail} -200 -20 0 0 0.45 0.45 {layer=4}
T {3.6/8, 0.9 of the 4/8 bias
diode: mb adds the last tenth} 420 -10 0 0 0.25 0.25 {layer=8}
T {Replica kick} 820 -520 0 0 0.45 0.45 {layer=4}
T {The capacitors block at DC, so the loop is the plain OTA. A load step raises isense,
and ck drives the step into kick, which widens the tail while isense rises.} 820 -470 0 0 0.25 0.25 {layer=8}
T {0.42/8, the weakest in the
tables: isense swings about
1 V over the load range} 760 160 0 0 0.25 0.25 {layer=8}
T {2 x 20 x 20 um, 1.6 pF:
83% of the isense step
reaches kick} 1090 -30 0 0 0.25 0.25 {layer=8}
T {2/8: mkd and mb share
the kick current 1 to 4} 1300 160 0 0 0.25 0.25 {layer=8}
T {8/8 in 4 fingers of 2 um,
kicked tail device} 1665 30 0 0 0.25 0.25 {layer=8}
T {2/16: about 15 nA into mkd,
so mb keeps a tenth of the
tail at DC} 1080 -420 0 0 0.25 0.25 {layer=8}
T {0.42/2 clamp: kick stays
above vbn minus a threshold
after a step down} 1710 -235 0 0 0.25 0.25 {layer=8}
N 20 -440 80 -440 {lab=vin}
N 80 -440 120 -440 {lab=vin}
N 120 -440 480 -440 {lab=vin}
N 480 -440 520 -440 {lab=vin}
N 120 -390 120 -440 {lab=vin}
N 480 -390 480 -440 {lab=vin}
N 120 -360 80 -360 {lab=vin}
N 80 -360 80 -440 {lab=vin}
N 480 -360 520 -360 {lab=vin}
N 520 -360 520 -440 {lab=vin}
N 160 -360 300 -360 {lab=nd}
N 300 -360 440 -360 {lab=nd}
N 300 -360 300 -300 {lab=nd}
N 120 -330 120 -300 {lab=nd}
N 120 -300 300 -300 {lab=nd}
N 300 -300 340 -300 {lab=nd}
N 120 -300 120 -210 {lab=nd}
N 480 -330 480 -270 {lab=out}
N 480 -270 480 -210 {lab=out}
N 480 -270 620 -270 {lab=out}
N 0 -180 80 -180 {lab=inp}
N 520 -180 600 -180 {lab=inn}
N 120 -180 260 -180 {lab=vss}
N 480 -180 340 -180 {lab=vss}
N 120 -150 120 -100 {lab=tail}
N 480 -150 480 -100 {lab=tail}
N 120 -100 300 -100 {lab=tail}
N 300 -100 480 -100 {lab=tail}
N 300 -100 300 -60 {lab=tail}
N 300 -60 300 -30 {lab=tail}
N 300 -60 340 -60 {lab=tail}
N 180 0 260 0 {lab=vbn}
N 300 0 340 0 {lab=vss}
N 340 0 340 80 {lab=vss}
N 300 30 300 80 {lab=vss}
N 20 80 300 80 {lab=vss}
N 300 80 340 80 {lab=vss}
N 800 -60 920 -60 {lab=isense}
N 920 -60 1060 -60 {lab=isense}
N 1060 -60 1230 -60 {lab=isense}
N 920 -10 920 -30 {lab=isense}
N 920 -30 920 -60 {lab=isense}
N 860 -30 920 -30 {lab=isense}
N 860 -30 860 20 {lab=isense}
N 860 20 880 20 {lab=isense}
N 920 50 920 120 {lab=vss}
N 920 20 960 20 {lab=vss}
N 960 20 960 120 {lab=vss}
N 1060 -120 1060 -160 {lab=kick}
N 1230 -120 1230 -160 {lab=kick}
N 1060 -160 1230 -160 {lab=kick}
N 1230 -160 1360 -160 {lab=kick}
N 1360 -160 1620 -160 {lab=kick}
N 1620 -160 1680 -160 {lab=kick}
N 1360 -10 1360 -40 {lab=kick}
N 1360 -40 1360 -160 {lab=kick}
N 1360 -40 1470 -40 {lab=kick}
N 1470 -40 1470 20 {lab=kick}
N 1400 20 1470 20 {lab=kick}
N 1470 20 1540 20 {lab=kick}
N 1360 20 1320 20 {lab=vss}
N 1320 20 1320 120 {lab=vss}
N 1360 50 1360 120 {lab=vss}
N 1580 -10 1580 -60 {lab=tail}
N 1580 50 1580 120 {lab=vss}
N 1580 20 1620 20 {lab=vss}
N 1620 20 1620 120 {lab=vss}
N 880 120 920 120 {lab=vss}
N 920 120 960 120 {lab=vss}
N 960 120 1320 120 {lab=vss}
N 1320 120 1360 120 {lab=vss}
N 1360 120 1580 120 {lab=vss}
N 1580 120 1620 120 {lab=vss}
N 1360 -230 1360 -160 {lab=kick}
N 1360 -290 1360 -340 {lab=vin}
N 1360 -260 1400 -260 {lab=vin}
N 1400 -260 1400 -340 {lab=vin}
N 1260 -260 1320 -260 {lab=nd}
N 1620 -290 1620 -340 {lab=vin}
N 1620 -230 1620 -160 {lab=kick}
N 1520 -260 1580 -260 {lab=vbn}
N 1620 -260 1660 -260 {lab=vss}
N 1300 -340 1360 -340 {lab=vin}
N 1360 -340 1400 -340 {lab=vin}
N 1400 -340 1620 -340 {lab=vin}
C {iopin.sym} 20 -440 0 1 {name=p1 lab=vin}
C {iopin.sym} 20 80 0 1 {name=p2 lab=vss}
C {ipin.sym} 180 0 0 0 {name=p3 lab=vbn}
C {ipin.sym} 0 -180 0 0 {name=p4 lab=inp}
C {ipin.sym} 600 -180 0 1 {name=p5 lab=inn}
C {opin.sym} 620 -270 0 0 {name=p6 lab=out}
C {ipin.sym} 800 -60 0 0 {name=p7 lab=isense}
C {sky130_fd_pr/pfet_01v8.sym} 140 -360 0 1 {name=m3
L=8
W=20
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 460 -360 0 0 {name=m4
L=8
W=20
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 340 -300 0 1 {name=l1 sig_type=std_logic lab=nd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -180 0 0 {name=m1
L=8
W=5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -180 0 1 {name=m2
L=8
W=5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 260 -180 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -180 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -60 0 1 {name=l4 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 280 0 0 0 {name=m5
L=8
W=3.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 20 0 0 {name=md
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 -90 0 0 {name=ck1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1230 -90 0 0 {name=ck2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 20 0 1 {name=mkd
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 20 0 0 {name=mb
L=8
W=8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1580 -60 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 880 120 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 -160 0 1 {name=l7 sig_type=std_logic lab=kick}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -260 0 0 {name=m6
L=16
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1260 -260 0 0 {name=l8 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1300 -340 0 0 {name=l9 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -260 0 0 {name=mcl
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1520 -260 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1660 -260 0 1 {name=l11 sig_type=std_logic lab=vss}
