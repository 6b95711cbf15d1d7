v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* ldo_bias.sch  beta-multiplier bias, start-up, slew boost and gate hold
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Beta multiplier, K = 4} 0 -780 0 0 0.45 0.45 {layer=4}
T {1:1 with mp2,
L = 8 for matching} -40 -600 0 1 0.25 0.25 {layer=8}
T {mirror diode,
L = 8 for matching} 440 -600 0 0 0.25 0.25 {layer=8}
T {power-down switch,
vbp to vin while off,
L = 0.5 for low leakage} 1080 -600 0 0 0.25 0.25 {layer=8}
T {unit diode, L = 8
for matching with
the OTA tail} -40 -390 0 1 0.25 0.25 {layer=8}
T {power-down switch,
vbn to ground while off,
L = 0.5 for low leakage} -420 -540 0 0 0.25 0.25 {layer=8}
T {one of the K = 4
units, as mn1} 340 -300 0 0 0.25 0.25 {layer=8}
T {as mn2a} 600 -300 0 0 0.25 0.25 {layer=8}
T {as mn2a} 860 -300 0 0 0.25 0.25 {layer=8}
T {as mn2a} 1120 -300 0 0 0.25 0.25 {layer=8}
T {25 kOhm unit of the divider,
so the OTA's gm tracks
the divider current} 450 -190 0 0 0.25 0.25 {layer=8}
T {as r1} 450 -70 0 0 0.25 0.25 {layer=8}
T {as r1} 450 30 0 0 0.25 0.25 {layer=8}
T {as r1} 450 130 0 0 0.25 0.25 {layer=8}
T {Start-up} 1520 -780 0 0 0.45 0.45 {layer=4}
T {stack of four, gates on vbn,
so it fires whenever the
reference is off; 80 um of
channel for its current in
regulation, 20 um each as
the kit's models end there} 1740 -690 0 0 0.25 0.25 {layer=8}
T {copies mn1, overrides
su_pu once the
reference runs} 1740 -380 0 0 0.25 0.25 {layer=8}
T {L = 4 limits
the kick into vbp} 2060 -450 0 0 0.25 0.25 {layer=8}
T {small switch,
no start-up while off} 2060 -280 0 0 0.25 0.25 {layer=8}
T {Slew boost} 2280 -780 0 0 0.45 0.45 {layer=4}
T {L = 2, off once vout is
within about 0.9 V of vin} 2540 -600 0 0 0.25 0.25 {layer=8}
T {twice mp1, off while vbp
sits at vin, so the boost
cannot start the reference} 2540 -480 0 0 0.25 0.25 {layer=8}
T {Gate hold} 2800 -800 0 0 0.45 0.45 {layer=4}
T {copies mp2, releases
the hold once the
reference runs} 2940 -640 0 0 0.25 0.25 {layer=8}
T {holds hb low while
the start-up fires} 2940 -300 0 0 0.25 0.25 {layer=8}
T {hb starts at vss on
any supply ramp} 3140 -160 0 0 0.25 0.25 {layer=8}
T {pass gate to vaux
while hb is low} 3240 -640 0 0 0.25 0.25 {layer=8}
T {vaux feeds the start-up, the
boost and the hold, so their
current is metered apart} 1380 -840 0 0 0.25 0.25 {layer=8}
N -560 -660 -20 -660 {lab=vin}
N -20 -660 80 -660 {lab=vin}
N 80 -660 320 -660 {lab=vin}
N 320 -660 420 -660 {lab=vin}
N 420 -660 960 -660 {lab=vin}
N 960 -660 1060 -660 {lab=vin}
N 1500 -720 1620 -720 {lab=vaux}
N 1620 -720 1720 -720 {lab=vaux}
N 1720 -720 2420 -720 {lab=vaux}
N 2420 -720 2520 -720 {lab=vaux}
N 2520 -720 2920 -720 {lab=vaux}
N 2920 -720 3020 -720 {lab=vaux}
N 3020 -720 3220 -720 {lab=vaux}
N 3220 -720 3320 -720 {lab=vaux}
N -560 260 -380 260 {lab=vss}
N -380 260 -280 260 {lab=vss}
N -280 260 80 260 {lab=vss}
N 80 260 260 260 {lab=vss}
N 260 260 320 260 {lab=vss}
N 320 260 1620 260 {lab=vss}
N 1620 260 1720 260 {lab=vss}
N 1720 260 1940 260 {lab=vss}
N 1940 260 2040 260 {lab=vss}
N 2040 260 2920 260 {lab=vss}
N 2920 260 3020 260 {lab=vss}
N 3020 260 3120 260 {lab=vss}
N 80 -590 80 -660 {lab=vin}
N 80 -560 -20 -560 {lab=vin}
N -20 -560 -20 -660 {lab=vin}
N 320 -590 320 -660 {lab=vin}
N 320 -560 420 -560 {lab=vin}
N 420 -560 420 -660 {lab=vin}
N 120 -560 200 -560 {lab=vbp}
N 200 -560 280 -560 {lab=vbp}
N 200 -560 200 -490 {lab=vbp}
N 200 -490 320 -490 {lab=vbp}
N 320 -530 320 -490 {lab=vbp}
N 320 -490 320 -450 {lab=vbp}
N 320 -450 320 -370 {lab=vbp}
N 320 -450 580 -450 {lab=vbp}
N 580 -450 840 -450 {lab=vbp}
N 840 -450 960 -450 {lab=vbp}
N 960 -450 1100 -450 {lab=vbp}
N 580 -450 580 -370 {lab=vbp}
N 840 -450 840 -370 {lab=vbp}
N 1100 -450 1100 -370 {lab=vbp}
N 80 -530 80 -430 {lab=vbn}
N 80 -430 80 -400 {lab=vbn}
N 80 -400 80 -370 {lab=vbn}
N 80 -400 160 -400 {lab=vbn}
N 160 -400 520 -400 {lab=vbn}
N 520 -400 780 -400 {lab=vbn}
N 780 -400 1040 -400 {lab=vbn}
N 160 -400 160 -340 {lab=vbn}
N 120 -340 160 -340 {lab=vbn}
N 160 -340 280 -340 {lab=vbn}
N 520 -400 520 -340 {lab=vbn}
N 520 -340 540 -340 {lab=vbn}
N 780 -400 780 -340 {lab=vbn}
N 780 -340 800 -340 {lab=vbn}
N 1040 -400 1040 -340 {lab=vbn}
N 1040 -340 1060 -340 {lab=vbn}
N 80 -310 80 -280 {lab=vss}
N 80 -280 80 260 {lab=vss}
N 80 -340 -20 -340 {lab=vss}
N -20 -340 -20 -280 {lab=vss}
N -20 -280 80 -280 {lab=vss}
N 320 -340 380 -340 {lab=vss}
N 580 -340 640 -340 {lab=vss}
N 840 -340 900 -340 {lab=vss}
N 1100 -340 1160 -340 {lab=vss}
N 320 -310 320 -250 {lab=ns}
N 320 -250 580 -250 {lab=ns}
N 580 -310 580 -250 {lab=ns}
N 580 -250 840 -250 {lab=ns}
N 840 -310 840 -250 {lab=ns}
N 840 -250 1100 -250 {lab=ns}
N 1100 -310 1100 -250 {lab=ns}
N 320 -250 320 -190 {lab=ns}
N 320 -130 320 -90 {lab=r1}
N 320 -30 320 10 {lab=r2}
N 320 70 320 110 {lab=r3}
N 320 170 320 260 {lab=vss}
N 300 -160 260 -160 {lab=vss}
N 300 -60 260 -60 {lab=vss}
N 300 40 260 40 {lab=vss}
N 300 140 260 140 {lab=vss}
N 260 -160 260 -60 {lab=vss}
N 260 -60 260 40 {lab=vss}
N 260 40 260 140 {lab=vss}
N 260 140 260 260 {lab=vss}
N 880 -560 920 -560 {lab=on}
N 960 -590 960 -660 {lab=vin}
N 960 -560 1060 -560 {lab=vin}
N 1060 -560 1060 -660 {lab=vin}
N 960 -530 960 -450 {lab=vbp}
N -460 -340 -420 -340 {lab=onb}
N -380 -370 -380 -430 {lab=vbn}
N -380 -430 80 -430 {lab=vbn}
N -380 -310 -380 260 {lab=vss}
N -380 -340 -280 -340 {lab=vss}
N -280 -340 -280 260 {lab=vss}
N 1620 -400 1620 -370 {lab=x}
N 1620 -400 1860 -400 {lab=x}
N 1860 -400 1900 -400 {lab=x}
N 1860 -400 1860 -440 {lab=x}
N 1540 -340 1580 -340 {lab=vbn}
N 1620 -310 1620 260 {lab=vss}
N 1620 -340 1720 -340 {lab=vss}
N 1720 -340 1720 260 {lab=vss}
N 1940 -430 1940 -480 {lab=vbp}
N 1940 -480 1980 -480 {lab=vbp}
N 1940 -370 1940 -270 {lab=sx}
N 1940 -400 2040 -400 {lab=vss}
N 2040 -400 2040 -240 {lab=vss}
N 1860 -240 1900 -240 {lab=on}
N 1940 -210 1940 260 {lab=vss}
N 1940 -240 2040 -240 {lab=vss}
N 2040 -240 2040 260 {lab=vss}
N 2340 -560 2380 -560 {lab=vout}
N 2420 -590 2420 -720 {lab=vaux}
N 2420 -560 2520 -560 {lab=vaux}
N 2520 -560 2520 -720 {lab=vaux}
N 2420 -530 2420 -470 {lab=nb}
N 2340 -440 2380 -440 {lab=vbp}
N 2420 -440 2520 -440 {lab=vaux}
N 2520 -440 2520 -560 {lab=vaux}
N 2420 -410 2420 -360 {lab=vbn}
N 2420 -360 2460 -360 {lab=vbn}
N 2920 -590 2920 -720 {lab=vaux}
N 2920 -560 3020 -560 {lab=vaux}
N 3020 -560 3020 -720 {lab=vaux}
N 2840 -560 2880 -560 {lab=vbp}
N 2920 -530 2920 -440 {lab=hb}
N 2920 -440 2920 -370 {lab=hb}
N 2840 -340 2880 -340 {lab=x}
N 2920 -310 2920 260 {lab=vss}
N 2920 -340 3020 -340 {lab=vss}
N 3020 -340 3020 260 {lab=vss}
N 2920 -440 3120 -440 {lab=hb}
N 3120 -440 3120 -230 {lab=hb}
N 3120 -170 3120 260 {lab=vss}
N 3120 -440 3160 -440 {lab=hb}
N 3160 -440 3160 -560 {lab=hb}
N 3160 -560 3180 -560 {lab=hb}
N 3220 -590 3220 -720 {lab=vaux}
N 3220 -560 3320 -560 {lab=vaux}
N 3320 -560 3320 -720 {lab=vaux}
N 3220 -530 3220 -480 {lab=gate}
N 3220 -480 3380 -480 {lab=gate}
N 1620 -700 1620 -720 {lab=vaux}
N 1620 -640 1620 -630 {lab=s1}
N 1620 -570 1620 -560 {lab=s2}
N 1620 -500 1620 -490 {lab=s3}
N 1620 -430 1620 -400 {lab=x}
N 1540 -670 1560 -670 {lab=vbn}
N 1560 -670 1560 -600 {lab=vbn}
N 1560 -600 1560 -530 {lab=vbn}
N 1560 -530 1560 -460 {lab=vbn}
N 1720 -720 1720 -670 {lab=vaux}
N 1720 -670 1720 -600 {lab=vaux}
N 1720 -600 1720 -530 {lab=vaux}
N 1720 -530 1720 -460 {lab=vaux}
N 1560 -670 1580 -670 {lab=vbn}
N 1620 -670 1720 -670 {lab=vaux}
N 1560 -600 1580 -600 {lab=vbn}
N 1620 -600 1720 -600 {lab=vaux}
N 1560 -530 1580 -530 {lab=vbn}
N 1620 -530 1720 -530 {lab=vaux}
N 1560 -460 1580 -460 {lab=vbn}
N 1620 -460 1720 -460 {lab=vaux}
C {iopin.sym} -560 -660 0 1 {name=p1 lab=vin}
C {iopin.sym} -560 260 0 1 {name=p2 lab=vss}
C {ipin.sym} 880 -560 0 0 {name=p3 lab=on}
C {ipin.sym} -460 -340 0 0 {name=p4 lab=onb}
C {lab_pin.sym} 1540 -670 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {iopin.sym} 1500 -720 0 1 {name=p7 lab=vaux}
C {sky130_fd_pr/pfet_01v8.sym} 100 -560 0 1 {name=mp1
L=8
W=4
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
C {sky130_fd_pr/pfet_01v8.sym} 300 -560 0 0 {name=mp2
L=8
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 100 -340 0 1 {name=mn1
L=8
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 300 -340 0 0 {name=mn2a
L=8
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 560 -340 0 0 {name=mn2b
L=8
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 820 -340 0 0 {name=mn2c
L=8
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 1080 -340 0 0 {name=mn2d
L=8
W=4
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
C {lab_pin.sym} 1040 -400 0 0 {name=l12 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1100 -450 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 380 -340 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 -340 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -340 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 -340 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 320 -160 2 1 {name=r1
L=34.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 320 -60 2 1 {name=r2
L=34.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 320 40 2 1 {name=r3
L=34.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 320 140 2 1 {name=r4
L=34.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 940 -560 0 0 {name=pdp
L=0.5
W=1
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
C {sky130_fd_pr/nfet_01v8.sym} -400 -340 0 0 {name=pdn
L=0.5
W=1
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
C {lab_pin.sym} 1540 -340 0 0 {name=l5 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -340 0 0 {name=su_pd
L=8
W=4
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
C {lab_pin.sym} 1980 -480 0 1 {name=l6 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -400 0 0 {name=su_st
L=4
W=0.42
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
C {lab_pin.sym} 1860 -240 0 0 {name=l7 sig_type=std_logic lab=on}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -240 0 0 {name=su_en
L=0.5
W=0.42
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
C {ipin.sym} 2340 -560 0 0 {name=p5 lab=vout}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -560 0 0 {name=b_sw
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2340 -440 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {opin.sym} 2460 -360 0 0 {name=p6 lab=vbn}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -440 0 0 {name=b_mir
L=8
W=8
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
C {sky130_fd_pr/pfet_01v8.sym} 2900 -560 0 0 {name=mhc
L=8
W=4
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
C {lab_pin.sym} 2840 -560 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -340 0 0 {name=mhd
L=1
W=0.42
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
C {lab_pin.sym} 2840 -340 0 0 {name=l16 sig_type=std_logic lab=x}
C {lab_pin.sym} 1860 -440 0 1 {name=l17 sig_type=std_logic lab=x}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3120 -200 0 0 {name=chb model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 3120 -440 0 1 {name=l18 sig_type=std_logic lab=hb}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -560 0 0 {name=mh
L=0.5
W=1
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
C {iopin.sym} 3380 -480 0 0 {name=p8 lab=gate}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -670 0 0 {name=su_pu1
L=20
W=0.42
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
C {sky130_fd_pr/pfet_01v8.sym} 1600 -600 0 0 {name=su_pu2
L=20
W=0.42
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
C {sky130_fd_pr/pfet_01v8.sym} 1600 -530 0 0 {name=su_pu3
L=20
W=0.42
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
C {sky130_fd_pr/pfet_01v8.sym} 1600 -460 0 0 {name=su_pu4
L=20
W=0.42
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
