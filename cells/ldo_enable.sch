v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* ldo_enable.sch  enable buffer, output pull-down, pass-gate pull-up
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Enable buffer} 140 -400 0 0 0.45 0.45 {layer=4}
T {minimum length,
twice i1n for a
mid-supply trip} 340 -240 0 0 0.25 0.25 {layer=8}
T {minimum length,
small gate loads} 340 -30 0 0 0.25 0.25 {layer=8}
T {as i1p} 840 -240 0 0 0.25 0.25 {layer=8}
T {as i1n} 840 -30 0 0 0.25 0.25 {layer=8}
T {Pass-gate pull-up} 1100 -400 0 0 0.45 0.45 {layer=4}
T {holds the pass device
off while disabled,
L = 0.5 for low leakage
in regulation} 1320 -240 0 0 0.25 0.25 {layer=8}
T {Output pull-down} 1460 -400 0 0 0.45 0.45 {layer=4}
T {empties 100 pF in
under 1 us, L = 0.5 for
low leakage in regulation} 1680 -30 0 0 0.25 0.25 {layer=8}
N 40 -300 220 -300 {lab=vin}
N 220 -300 320 -300 {lab=vin}
N 320 -300 720 -300 {lab=vin}
N 720 -300 820 -300 {lab=vin}
N 820 -300 1200 -300 {lab=vin}
N 1200 -300 1300 -300 {lab=vin}
N 40 60 220 60 {lab=vss}
N 220 60 320 60 {lab=vss}
N 320 60 720 60 {lab=vss}
N 720 60 820 60 {lab=vss}
N 820 60 1560 60 {lab=vss}
N 1560 60 1660 60 {lab=vss}
N 80 -120 160 -120 {lab=en}
N 160 -200 180 -200 {lab=en}
N 160 -200 160 -120 {lab=en}
N 160 -120 160 -40 {lab=en}
N 160 -40 180 -40 {lab=en}
N 220 -230 220 -300 {lab=vin}
N 220 -200 320 -200 {lab=vin}
N 320 -200 320 -300 {lab=vin}
N 220 -170 220 -120 {lab=onb}
N 220 -120 220 -70 {lab=onb}
N 220 -10 220 60 {lab=vss}
N 220 -40 320 -40 {lab=vss}
N 320 -40 320 60 {lab=vss}
N 220 -120 540 -120 {lab=onb}
N 540 -120 660 -120 {lab=onb}
N 540 -120 540 -160 {lab=onb}
N 660 -200 680 -200 {lab=onb}
N 660 -200 660 -120 {lab=onb}
N 660 -120 660 -40 {lab=onb}
N 660 -40 680 -40 {lab=onb}
N 720 -230 720 -300 {lab=vin}
N 720 -200 820 -200 {lab=vin}
N 820 -200 820 -300 {lab=vin}
N 720 -170 720 -120 {lab=on}
N 720 -120 720 -70 {lab=on}
N 720 -10 720 60 {lab=vss}
N 720 -40 820 -40 {lab=vss}
N 820 -40 820 60 {lab=vss}
N 720 -120 980 -120 {lab=on}
N 1120 -200 1160 -200 {lab=on}
N 1200 -230 1200 -300 {lab=vin}
N 1200 -200 1300 -200 {lab=vin}
N 1300 -200 1300 -300 {lab=vin}
N 1200 -170 1200 -120 {lab=gate}
N 1200 -120 1240 -120 {lab=gate}
N 1480 -40 1520 -40 {lab=onb}
N 1560 -70 1560 -120 {lab=vout}
N 1560 -120 1600 -120 {lab=vout}
N 1560 -10 1560 60 {lab=vss}
N 1560 -40 1660 -40 {lab=vss}
N 1660 -40 1660 60 {lab=vss}
C {iopin.sym} 40 -300 0 1 {name=p1 lab=vin}
C {iopin.sym} 40 60 0 1 {name=p2 lab=vss}
C {ipin.sym} 80 -120 0 0 {name=p3 lab=en}
C {opin.sym} 980 -120 0 0 {name=p4 lab=on}
C {opin.sym} 540 -160 3 0 {name=p5 lab=onb}
C {iopin.sym} 1240 -120 0 0 {name=p6 lab=gate}
C {iopin.sym} 1600 -120 0 0 {name=p7 lab=vout}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=i1p
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 200 -40 0 0 {name=i1n
L=0.15
W=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=i2p
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 700 -40 0 0 {name=i2n
L=0.15
W=0.5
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
C {lab_pin.sym} 1120 -200 0 0 {name=l1 sig_type=std_logic lab=on}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -200 0 0 {name=pu
L=0.5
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
C {lab_pin.sym} 1480 -40 0 0 {name=l2 sig_type=std_logic lab=onb}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -40 0 0 {name=pd
L=0.5
W=2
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
