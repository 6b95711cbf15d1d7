v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* ldo_bias.sch
* Beta-multiplier bias with start-up and slew boost
* typed out by draw_cells.py
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Beta multiplier, K = 4} -60 -440 0 0 0.45 0.45 {layer=4}
T {1:1 mirror} -40 -265 0 0 0.25 0.25 {layer=8}
T {mirror diode} 220 -265 0 0 0.25 0.25 {layer=8}
T {unit diode} -40 -5 0 0 0.25 0.25 {layer=8}
T {K = 4, one unit of four} 220 -5 0 0 0.25 0.25 {layer=8}
T {K = 4, one unit of four} 480 -5 0 0 0.25 0.25 {layer=8}
T {K = 4, one unit of four} 740 -5 0 0 0.25 0.25 {layer=8}
T {K = 4, one unit of four} 1000 -5 0 0 0.25 0.25 {layer=8}
T {100 kOhm in four units} 220 255 0 0 0.25 0.25 {layer=8}
T {25 kOhm unit} 480 255 0 0 0.25 0.25 {layer=8}
T {25 kOhm unit} 740 255 0 0 0.25 0.25 {layer=8}
T {25 kOhm unit} 1000 255 0 0 0.25 0.25 {layer=8}
T {Power down} 1260 -440 0 0 0.45 0.45 {layer=4}
T {vbp to vin when off} 1280 -265 0 0 0.25 0.25 {layer=8}
T {vbn to ground when off} 1280 -5 0 0 0.25 0.25 {layer=8}
T {Start-up} 1580 -440 0 0 0.45 0.45 {layer=4}
T {weak pull-up, pA
once vout regulates} 1600 -265 0 0 0.25 0.25 {layer=8}
T {copies the reference
wins once it runs} 1600 -5 0 0 0.25 0.25 {layer=8}
T {long to limit kick} 1860 -5 0 0 0.25 0.25 {layer=8}
T {no start-up when off} 1860 255 0 0 0.25 0.25 {layer=8}
T {Slew boost} 2160 -440 0 0 0.45 0.45 {layer=4}
T {off within 0.9 V of vin} 2180 -265 0 0 0.25 0.25 {layer=8}
T {twice mp1, cannot
start the loop alone} 2180 -5 0 0 0.25 0.25 {layer=8}
T {Wire loads} 2460 -440 0 0 0.45 0.45 {layer=4}
T {estimated
wire load} 2475 -265 0 0 0.25 0.25 {layer=8}
T {estimated
wire load} 2615 -265 0 0 0.25 0.25 {layer=8}
N 20 -310 20 -290 {lab=vbn}
N -40 -340 -20 -340 {lab=vbp}
N 20 -390 20 -370 {lab=vin}
N 20 -340 60 -340 {lab=vin}
N 280 -310 280 -290 {lab=vbp}
N 220 -340 240 -340 {lab=vbp}
N 280 -390 280 -370 {lab=vin}
N 280 -340 320 -340 {lab=vin}
N 20 -130 20 -110 {lab=vbn}
N -40 -80 -20 -80 {lab=vbn}
N 20 -50 20 -30 {lab=vss}
N 20 -80 60 -80 {lab=vss}
N 280 -130 280 -110 {lab=vbp}
N 220 -80 240 -80 {lab=vbn}
N 280 -50 280 -30 {lab=ns}
N 280 -80 320 -80 {lab=vss}
N 540 -130 540 -110 {lab=vbp}
N 480 -80 500 -80 {lab=vbn}
N 540 -50 540 -30 {lab=ns}
N 540 -80 580 -80 {lab=vss}
N 800 -130 800 -110 {lab=vbp}
N 740 -80 760 -80 {lab=vbn}
N 800 -50 800 -30 {lab=ns}
N 800 -80 840 -80 {lab=vss}
N 1060 -130 1060 -110 {lab=vbp}
N 1000 -80 1020 -80 {lab=vbn}
N 1060 -50 1060 -30 {lab=ns}
N 1060 -80 1100 -80 {lab=vss}
N 260 130 260 150 {lab=ns}
N 260 210 260 230 {lab=r1}
N 220 180 240 180 {lab=vss}
N 520 130 520 150 {lab=r1}
N 520 210 520 230 {lab=r2}
N 480 180 500 180 {lab=vss}
N 780 130 780 150 {lab=r2}
N 780 210 780 230 {lab=r3}
N 740 180 760 180 {lab=vss}
N 1040 130 1040 150 {lab=r3}
N 1040 210 1040 230 {lab=vss}
N 1000 180 1020 180 {lab=vss}
N 1340 -310 1340 -290 {lab=vbp}
N 1280 -340 1300 -340 {lab=on}
N 1340 -390 1340 -370 {lab=vin}
N 1340 -340 1380 -340 {lab=vin}
N 1340 -130 1340 -110 {lab=vbn}
N 1280 -80 1300 -80 {lab=onb}
N 1340 -50 1340 -30 {lab=vss}
N 1340 -80 1380 -80 {lab=vss}
N 1660 -310 1660 -290 {lab=x}
N 1600 -340 1620 -340 {lab=vout}
N 1660 -390 1660 -370 {lab=vin}
N 1660 -340 1700 -340 {lab=vin}
N 1660 -130 1660 -110 {lab=x}
N 1600 -80 1620 -80 {lab=vbn}
N 1660 -50 1660 -30 {lab=vss}
N 1660 -80 1700 -80 {lab=vss}
N 1920 -130 1920 -110 {lab=vbp}
N 1860 -80 1880 -80 {lab=x}
N 1920 -50 1920 -30 {lab=sx}
N 1920 -80 1960 -80 {lab=vss}
N 1920 130 1920 150 {lab=sx}
N 1860 180 1880 180 {lab=on}
N 1920 210 1920 230 {lab=vss}
N 1920 180 1960 180 {lab=vss}
N 2240 -310 2240 -290 {lab=nb}
N 2180 -340 2200 -340 {lab=vout}
N 2240 -390 2240 -370 {lab=vin}
N 2240 -340 2280 -340 {lab=vin}
N 2240 -50 2240 -30 {lab=vbn}
N 2180 -80 2200 -80 {lab=vbp}
N 2240 -130 2240 -110 {lab=nb}
N 2240 -80 2280 -80 {lab=vin}
N 2500 -390 2500 -370 {lab=vbn}
N 2500 -310 2500 -290 {lab=vss}
N 2640 -390 2640 -370 {lab=vbp}
N 2640 -310 2640 -290 {lab=vss}
C {iopin.sym} -500 -500 0 0 {name=p1 lab=vin}
C {iopin.sym} -500 -470 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -440 0 0 {name=p3 lab=on}
C {ipin.sym} -500 -410 0 0 {name=p4 lab=onb}
C {ipin.sym} -500 -380 0 0 {name=p5 lab=vout}
C {opin.sym} -500 -350 0 0 {name=p6 lab=vbn}
C {sky130_fd_pr/pfet_01v8.sym} 0 -340 0 0 {name=mp1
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
C {lab_pin.sym} 20 -290 0 1 {name=l1 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -40 -340 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -390 0 1 {name=l3 sig_type=std_logic lab=vin}
C {lab_pin.sym} 60 -340 0 1 {name=l4 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 260 -340 0 0 {name=mp2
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
C {lab_pin.sym} 280 -290 0 1 {name=l5 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 -340 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 280 -390 0 1 {name=l7 sig_type=std_logic lab=vin}
C {lab_pin.sym} 320 -340 0 1 {name=l8 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=mn1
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
C {lab_pin.sym} 20 -130 0 1 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -40 -80 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 -30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 -80 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 -80 0 0 {name=mn2a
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
C {lab_pin.sym} 280 -130 0 1 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 -80 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 -30 0 1 {name=l15 sig_type=std_logic lab=ns}
C {lab_pin.sym} 320 -80 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 -80 0 0 {name=mn2b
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
C {lab_pin.sym} 540 -130 0 1 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 480 -80 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 540 -30 0 1 {name=l19 sig_type=std_logic lab=ns}
C {lab_pin.sym} 580 -80 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 -80 0 0 {name=mn2c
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
C {lab_pin.sym} 800 -130 0 1 {name=l21 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 740 -80 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 800 -30 0 1 {name=l23 sig_type=std_logic lab=ns}
C {lab_pin.sym} 840 -80 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -80 0 0 {name=mn2d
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
C {lab_pin.sym} 1060 -130 0 1 {name=l25 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1000 -80 0 0 {name=l26 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1060 -30 0 1 {name=l27 sig_type=std_logic lab=ns}
C {lab_pin.sym} 1100 -80 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 260 180 2 1 {name=r1
W=2.85
L=34.86
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 260 130 0 1 {name=l29 sig_type=std_logic lab=ns}
C {lab_pin.sym} 260 230 0 1 {name=l30 sig_type=std_logic lab=r1}
C {lab_pin.sym} 220 180 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 520 180 2 1 {name=r2
W=2.85
L=34.86
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 130 0 1 {name=l32 sig_type=std_logic lab=r1}
C {lab_pin.sym} 520 230 0 1 {name=l33 sig_type=std_logic lab=r2}
C {lab_pin.sym} 480 180 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 780 180 2 1 {name=r3
W=2.85
L=34.86
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 780 130 0 1 {name=l35 sig_type=std_logic lab=r2}
C {lab_pin.sym} 780 230 0 1 {name=l36 sig_type=std_logic lab=r3}
C {lab_pin.sym} 740 180 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1040 180 2 1 {name=r4
W=2.85
L=34.86
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 130 0 1 {name=l38 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1040 230 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 180 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -340 0 0 {name=pdp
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
C {lab_pin.sym} 1340 -290 0 1 {name=l41 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1280 -340 0 0 {name=l42 sig_type=std_logic lab=on}
C {lab_pin.sym} 1340 -390 0 1 {name=l43 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1380 -340 0 1 {name=l44 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -80 0 0 {name=pdn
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
C {lab_pin.sym} 1340 -130 0 1 {name=l45 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1280 -80 0 0 {name=l46 sig_type=std_logic lab=onb}
C {lab_pin.sym} 1340 -30 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -80 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -340 0 0 {name=su_pu
L=10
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
C {lab_pin.sym} 1660 -290 0 1 {name=l49 sig_type=std_logic lab=x}
C {lab_pin.sym} 1600 -340 0 0 {name=l50 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1660 -390 0 1 {name=l51 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1700 -340 0 1 {name=l52 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -80 0 0 {name=su_pd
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
C {lab_pin.sym} 1660 -130 0 1 {name=l53 sig_type=std_logic lab=x}
C {lab_pin.sym} 1600 -80 0 0 {name=l54 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1660 -30 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 -80 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -80 0 0 {name=su_st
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
C {lab_pin.sym} 1920 -130 0 1 {name=l57 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1860 -80 0 0 {name=l58 sig_type=std_logic lab=x}
C {lab_pin.sym} 1920 -30 0 1 {name=l59 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1960 -80 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 180 0 0 {name=su_en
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
C {lab_pin.sym} 1920 130 0 1 {name=l61 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1860 180 0 0 {name=l62 sig_type=std_logic lab=on}
C {lab_pin.sym} 1920 230 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 180 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2220 -340 0 0 {name=b_sw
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
C {lab_pin.sym} 2240 -290 0 1 {name=l65 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2180 -340 0 0 {name=l66 sig_type=std_logic lab=vout}
C {lab_pin.sym} 2240 -390 0 1 {name=l67 sig_type=std_logic lab=vin}
C {lab_pin.sym} 2280 -340 0 1 {name=l68 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 2220 -80 0 0 {name=b_mir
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
C {lab_pin.sym} 2240 -30 0 1 {name=l69 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2180 -80 0 0 {name=l70 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2240 -130 0 1 {name=l71 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2280 -80 0 1 {name=l72 sig_type=std_logic lab=vin}
C {capa.sym} 2500 -340 0 0 {name=cwire_vbn
m=1
value=5f
lvs_ignore=open}
C {lab_pin.sym} 2500 -390 0 1 {name=l73 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2500 -290 0 1 {name=l74 sig_type=std_logic lab=vss}
C {capa.sym} 2640 -340 0 0 {name=cwire_vbp
m=1
value=5f
lvs_ignore=open}
C {lab_pin.sym} 2640 -390 0 1 {name=l75 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2640 -290 0 1 {name=l76 sig_type=std_logic lab=vss}
