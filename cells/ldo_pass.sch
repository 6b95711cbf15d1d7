v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* ldo_pass.sch
* PMOS pass device
* typed out by draw_cells.py
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {W set by undershoot
gm/ID 16 at 104 uA, ss_cold
5 um fingers} -40 75 0 0 0.25 0.25 {layer=8}
T {Wire loads} 260 -120 0 0 0.45 0.45 {layer=4}
T {estimated
wire load} 275 75 0 0 0.25 0.25 {layer=8}
T {estimated
wire load} 415 75 0 0 0.25 0.25 {layer=8}
N 20 30 20 50 {lab=vout}
N -40 0 -20 0 {lab=gate}
N 20 -50 20 -30 {lab=vin}
N 20 0 60 0 {lab=vin}
N 300 -50 300 -30 {lab=gate}
N 300 30 300 50 {lab=vin}
N 440 -50 440 -30 {lab=vout}
N 440 30 440 50 {lab=vin}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vin}
C {ipin.sym} -400 -170 0 0 {name=p2 lab=gate}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=vout}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=m1
L=0.4
W=175
nf=35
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
C {lab_pin.sym} 20 50 0 1 {name=l1 sig_type=std_logic lab=vout}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 -50 0 1 {name=l3 sig_type=std_logic lab=vin}
C {lab_pin.sym} 60 0 0 1 {name=l4 sig_type=std_logic lab=vin}
C {capa.sym} 300 0 0 0 {name=cwire_gate
m=1
value=30f
lvs_ignore=open}
C {lab_pin.sym} 300 -50 0 1 {name=l5 sig_type=std_logic lab=gate}
C {lab_pin.sym} 300 50 0 1 {name=l6 sig_type=std_logic lab=vin}
C {capa.sym} 440 0 0 0 {name=cwire_vout
m=1
value=30f
lvs_ignore=open}
C {lab_pin.sym} 440 -50 0 1 {name=l7 sig_type=std_logic lab=vout}
C {lab_pin.sym} 440 50 0 1 {name=l8 sig_type=std_logic lab=vin}
