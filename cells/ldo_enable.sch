v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* ldo_enable.sch
* Enable buffer, output pull-down, gate pull-up
* typed out by draw_cells.py
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Enable buffer} -60 -340 0 0 0.45 0.45 {layer=4}
T {minimum inverter} -40 -165 0 0 0.25 0.25 {layer=8}
T {minimum inverter} -40 95 0 0 0.25 0.25 {layer=8}
T {minimum inverter} 220 -165 0 0 0.25 0.25 {layer=8}
T {minimum inverter} 220 95 0 0 0.25 0.25 {layer=8}
T {Off-state clamps} 500 -340 0 0 0.45 0.45 {layer=4}
T {holds pass device off} 520 -165 0 0 0.25 0.25 {layer=8}
T {empties 100 pF in a few us} 520 95 0 0 0.25 0.25 {layer=8}
T {Wire loads} 800 -340 0 0 0.45 0.45 {layer=4}
T {estimated
wire load} 815 -165 0 0 0.25 0.25 {layer=8}
T {estimated
wire load} 955 -165 0 0 0.25 0.25 {layer=8}
N 20 -210 20 -190 {lab=onb}
N -40 -240 -20 -240 {lab=en}
N 20 -290 20 -270 {lab=vin}
N 20 -240 60 -240 {lab=vin}
N 20 -30 20 -10 {lab=onb}
N -40 20 -20 20 {lab=en}
N 20 50 20 70 {lab=vss}
N 20 20 60 20 {lab=vss}
N 280 -210 280 -190 {lab=on}
N 220 -240 240 -240 {lab=onb}
N 280 -290 280 -270 {lab=vin}
N 280 -240 320 -240 {lab=vin}
N 280 -30 280 -10 {lab=on}
N 220 20 240 20 {lab=onb}
N 280 50 280 70 {lab=vss}
N 280 20 320 20 {lab=vss}
N 580 -210 580 -190 {lab=gate}
N 520 -240 540 -240 {lab=on}
N 580 -290 580 -270 {lab=vin}
N 580 -240 620 -240 {lab=vin}
N 580 -30 580 -10 {lab=vout}
N 520 20 540 20 {lab=onb}
N 580 50 580 70 {lab=vss}
N 580 20 620 20 {lab=vss}
N 840 -290 840 -270 {lab=on}
N 840 -210 840 -190 {lab=vss}
N 980 -290 980 -270 {lab=onb}
N 980 -210 980 -190 {lab=vss}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=vin}
C {iopin.sym} -500 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -340 0 0 {name=p3 lab=en}
C {opin.sym} -500 -310 0 0 {name=p4 lab=on}
C {opin.sym} -500 -280 0 0 {name=p5 lab=onb}
C {iopin.sym} -500 -250 0 0 {name=p6 lab=gate}
C {iopin.sym} -500 -220 0 0 {name=p7 lab=vout}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=i1p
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
C {lab_pin.sym} 20 -190 0 1 {name=l1 sig_type=std_logic lab=onb}
C {lab_pin.sym} -40 -240 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -290 0 1 {name=l3 sig_type=std_logic lab=vin}
C {lab_pin.sym} 60 -240 0 1 {name=l4 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=i1n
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
C {lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=onb}
C {lab_pin.sym} -40 20 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 70 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 20 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 -240 0 0 {name=i2p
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
C {lab_pin.sym} 280 -190 0 1 {name=l9 sig_type=std_logic lab=on}
C {lab_pin.sym} 220 -240 0 0 {name=l10 sig_type=std_logic lab=onb}
C {lab_pin.sym} 280 -290 0 1 {name=l11 sig_type=std_logic lab=vin}
C {lab_pin.sym} 320 -240 0 1 {name=l12 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 260 20 0 0 {name=i2n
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
C {lab_pin.sym} 280 -30 0 1 {name=l13 sig_type=std_logic lab=on}
C {lab_pin.sym} 220 20 0 0 {name=l14 sig_type=std_logic lab=onb}
C {lab_pin.sym} 280 70 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 20 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 -240 0 0 {name=pu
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
C {lab_pin.sym} 580 -190 0 1 {name=l17 sig_type=std_logic lab=gate}
C {lab_pin.sym} 520 -240 0 0 {name=l18 sig_type=std_logic lab=on}
C {lab_pin.sym} 580 -290 0 1 {name=l19 sig_type=std_logic lab=vin}
C {lab_pin.sym} 620 -240 0 1 {name=l20 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 560 20 0 0 {name=pd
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
C {lab_pin.sym} 580 -30 0 1 {name=l21 sig_type=std_logic lab=vout}
C {lab_pin.sym} 520 20 0 0 {name=l22 sig_type=std_logic lab=onb}
C {lab_pin.sym} 580 70 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 20 0 1 {name=l24 sig_type=std_logic lab=vss}
C {capa.sym} 840 -240 0 0 {name=cwire_on
m=1
value=2f
lvs_ignore=open}
C {lab_pin.sym} 840 -290 0 1 {name=l25 sig_type=std_logic lab=on}
C {lab_pin.sym} 840 -190 0 1 {name=l26 sig_type=std_logic lab=vss}
C {capa.sym} 980 -240 0 0 {name=cwire_onb
m=1
value=2f
lvs_ignore=open}
C {lab_pin.sym} 980 -290 0 1 {name=l27 sig_type=std_logic lab=onb}
C {lab_pin.sym} 980 -190 0 1 {name=l28 sig_type=std_logic lab=vss}
