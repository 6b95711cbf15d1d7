v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
* ldo_pass.sch  pass device and its current replica
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Pass device} 100 -180 0 0 0.45 0.45 {layer=4}
T {Replica} 380 -180 0 0 0.45 0.45 {layer=4}
T {Substrate tie only: the p-tap ring
around the n-well, no device} 100 205 0 0 0.25 0.25 {layer=8}
T {175/0.4 in 35 fingers of 5 um:
gm/ID 16 at 104 uA at ss_cold,
519 uA at dropout} 60 180 0 0 0.25 0.25 {layer=8}
T {15/0.4 in 3 fingers of 5 um,
drawn inside the pass array:
3/35 of the pass current} 540 -30 0 0 0.25 0.25 {layer=8}
N 60 -80 180 -80 {lab=vin}
N 180 -80 220 -80 {lab=vin}
N 220 -80 420 -80 {lab=vin}
N 420 -80 460 -80 {lab=vin}
N 220 -30 220 -80 {lab=vin}
N 220 0 180 0 {lab=vin}
N 180 0 180 -80 {lab=vin}
N 420 -30 420 -80 {lab=vin}
N 420 0 460 0 {lab=vin}
N 460 0 460 -80 {lab=vin}
N 260 0 320 0 {lab=gate}
N 320 0 380 0 {lab=gate}
N 320 0 320 140 {lab=gate}
N 60 140 320 140 {lab=gate}
N 220 30 220 80 {lab=vout}
N 60 80 220 80 {lab=vout}
N 420 30 420 80 {lab=isense}
N 420 80 560 80 {lab=isense}
C {iopin.sym} 60 -80 0 1 {name=p1 lab=vin}
C {ipin.sym} 60 140 0 0 {name=p2 lab=gate}
C {iopin.sym} 60 80 0 1 {name=p3 lab=vout}
C {iopin.sym} 60 220 0 1 {name=p5 lab=vss}
C {opin.sym} 560 80 0 0 {name=p4 lab=isense}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 1 {name=m1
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
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=mr
L=0.4
W=15
nf=3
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
