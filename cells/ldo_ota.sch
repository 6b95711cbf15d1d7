v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* ldo_ota.sch
* Error amplifier, five-transistor OTA
* typed out by draw_cells.py
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Mirror} -60 -400 0 0 0.45 0.45 {layer=4}
T {160 um2 for offset
weak inversion} -40 -225 0 0 0.25 0.25 {layer=8}
T {matched to m3} 260 -225 0 0 0.25 0.25 {layer=8}
T {Input pair} -60 -160 0 0 0.45 0.45 {layer=4}
T {40 um2 for offset
gm/ID near 20 at 0.3 uA} -40 15 0 0 0.25 0.25 {layer=8}
T {matched to m1} 260 15 0 0 0.25 0.25 {layer=8}
T {Tail} 90 80 0 0 0.45 0.45 {layer=4}
T {bias diode size, 1:1} 110 255 0 0 0.25 0.25 {layer=8}
T {Wire loads} 580 -400 0 0 0.45 0.45 {layer=4}
T {estimated
wire load} 595 -225 0 0 0.25 0.25 {layer=8}
T {estimated
wire load} 735 -225 0 0 0.25 0.25 {layer=8}
T {estimated
wire load} 875 -225 0 0 0.25 0.25 {layer=8}
N 20 -270 20 -250 {lab=nd}
N -40 -300 -20 -300 {lab=nd}
N 20 -350 20 -330 {lab=vin}
N 20 -300 60 -300 {lab=vin}
N 320 -270 320 -250 {lab=out}
N 260 -300 280 -300 {lab=nd}
N 320 -350 320 -330 {lab=vin}
N 320 -300 360 -300 {lab=vin}
N 20 -110 20 -90 {lab=nd}
N -40 -60 -20 -60 {lab=inp}
N 20 -30 20 -10 {lab=tail}
N 20 -60 60 -60 {lab=vss}
N 320 -110 320 -90 {lab=out}
N 260 -60 280 -60 {lab=inn}
N 320 -30 320 -10 {lab=tail}
N 320 -60 360 -60 {lab=vss}
N 170 130 170 150 {lab=tail}
N 110 180 130 180 {lab=vbn}
N 170 210 170 230 {lab=vss}
N 170 180 210 180 {lab=vss}
N 620 -350 620 -330 {lab=nd}
N 620 -270 620 -250 {lab=vss}
N 760 -350 760 -330 {lab=out}
N 760 -270 760 -250 {lab=vss}
N 900 -350 900 -330 {lab=tail}
N 900 -270 900 -250 {lab=vss}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vin}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=vbn}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=inn}
C {opin.sym} -400 -150 0 0 {name=p6 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=m3
L=8
W=20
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
C {lab_pin.sym} 20 -250 0 1 {name=l1 sig_type=std_logic lab=nd}
C {lab_pin.sym} -40 -300 0 0 {name=l2 sig_type=std_logic lab=nd}
C {lab_pin.sym} 20 -350 0 1 {name=l3 sig_type=std_logic lab=vin}
C {lab_pin.sym} 60 -300 0 1 {name=l4 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=m4
L=8
W=20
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
C {lab_pin.sym} 320 -250 0 1 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} 260 -300 0 0 {name=l6 sig_type=std_logic lab=nd}
C {lab_pin.sym} 320 -350 0 1 {name=l7 sig_type=std_logic lab=vin}
C {lab_pin.sym} 360 -300 0 1 {name=l8 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -60 0 0 {name=m1
L=8
W=5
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
C {lab_pin.sym} 20 -110 0 1 {name=l9 sig_type=std_logic lab=nd}
C {lab_pin.sym} -40 -60 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -10 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 60 -60 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -60 0 0 {name=m2
L=8
W=5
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
C {lab_pin.sym} 320 -110 0 1 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 260 -60 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 -10 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 360 -60 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 180 0 0 {name=m5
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
C {lab_pin.sym} 170 130 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 110 180 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 170 230 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 210 180 0 1 {name=l20 sig_type=std_logic lab=vss}
C {capa.sym} 620 -300 0 0 {name=cwire_nd
m=1
value=5f
lvs_ignore=open}
C {lab_pin.sym} 620 -350 0 1 {name=l21 sig_type=std_logic lab=nd}
C {lab_pin.sym} 620 -250 0 1 {name=l22 sig_type=std_logic lab=vss}
C {capa.sym} 760 -300 0 0 {name=cwire_out
m=1
value=10f
lvs_ignore=open}
C {lab_pin.sym} 760 -350 0 1 {name=l23 sig_type=std_logic lab=out}
C {lab_pin.sym} 760 -250 0 1 {name=l24 sig_type=std_logic lab=vss}
C {capa.sym} 900 -300 0 0 {name=cwire_tail
m=1
value=5f
lvs_ignore=open}
C {lab_pin.sym} 900 -350 0 1 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 900 -250 0 1 {name=l26 sig_type=std_logic lab=vss}
