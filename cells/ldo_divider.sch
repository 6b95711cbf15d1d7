v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* ldo_divider.sch
* Feedback divider, fourteen xhigh_po units
* typed out by draw_cells.py
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Upper string} -60 -300 0 0 0.45 0.45 {layer=4}
T {end dummy} -40 -125 0 0 0.25 0.25 {layer=8}
T {25 kOhm unit
100 um2 for matching} 160 -125 0 0 0.25 0.25 {layer=8}
T {25 kOhm unit} 360 -125 0 0 0.25 0.25 {layer=8}
T {25 kOhm unit} 560 -125 0 0 0.25 0.25 {layer=8}
T {25 kOhm unit} 760 -125 0 0 0.25 0.25 {layer=8}
T {25 kOhm unit} 960 -125 0 0 0.25 0.25 {layer=8}
T {Lower string} -60 20 0 0 0.45 0.45 {layer=4}
T {25 kOhm unit} -40 195 0 0 0.25 0.25 {layer=8}
T {25 kOhm unit} 160 195 0 0 0.25 0.25 {layer=8}
T {25 kOhm unit} 360 195 0 0 0.25 0.25 {layer=8}
T {25 kOhm unit} 560 195 0 0 0.25 0.25 {layer=8}
T {25 kOhm unit} 760 195 0 0 0.25 0.25 {layer=8}
T {25 kOhm unit} 960 195 0 0 0.25 0.25 {layer=8}
T {25 kOhm unit} 1160 195 0 0 0.25 0.25 {layer=8}
T {25 kOhm unit} 1360 195 0 0 0.25 0.25 {layer=8}
T {25 kOhm unit} 1560 195 0 0 0.25 0.25 {layer=8}
T {end dummy} 1760 195 0 0 0.25 0.25 {layer=8}
T {Wire loads} 1260 -300 0 0 0.45 0.45 {layer=4}
T {estimated
wire load} 1275 -125 0 0 0.25 0.25 {layer=8}
T {estimated
wire load} 1415 -125 0 0 0.25 0.25 {layer=8}
N 0 -250 0 -230 {lab=vss}
N 0 -170 0 -150 {lab=vss}
N -40 -200 -20 -200 {lab=vss}
N 200 -250 200 -230 {lab=vout}
N 200 -170 200 -150 {lab=n1}
N 160 -200 180 -200 {lab=vss}
N 400 -250 400 -230 {lab=n1}
N 400 -170 400 -150 {lab=n2}
N 360 -200 380 -200 {lab=vss}
N 600 -250 600 -230 {lab=n2}
N 600 -170 600 -150 {lab=n3}
N 560 -200 580 -200 {lab=vss}
N 800 -250 800 -230 {lab=n3}
N 800 -170 800 -150 {lab=n4}
N 760 -200 780 -200 {lab=vss}
N 1000 -250 1000 -230 {lab=n4}
N 1000 -170 1000 -150 {lab=vfb}
N 960 -200 980 -200 {lab=vss}
N 0 70 0 90 {lab=vfb}
N 0 150 0 170 {lab=m1}
N -40 120 -20 120 {lab=vss}
N 200 70 200 90 {lab=m1}
N 200 150 200 170 {lab=m2}
N 160 120 180 120 {lab=vss}
N 400 70 400 90 {lab=m2}
N 400 150 400 170 {lab=m3}
N 360 120 380 120 {lab=vss}
N 600 70 600 90 {lab=m3}
N 600 150 600 170 {lab=m4}
N 560 120 580 120 {lab=vss}
N 800 70 800 90 {lab=m4}
N 800 150 800 170 {lab=m5}
N 760 120 780 120 {lab=vss}
N 1000 70 1000 90 {lab=m5}
N 1000 150 1000 170 {lab=m6}
N 960 120 980 120 {lab=vss}
N 1200 70 1200 90 {lab=m6}
N 1200 150 1200 170 {lab=m7}
N 1160 120 1180 120 {lab=vss}
N 1400 70 1400 90 {lab=m7}
N 1400 150 1400 170 {lab=m8}
N 1360 120 1380 120 {lab=vss}
N 1600 70 1600 90 {lab=m8}
N 1600 150 1600 170 {lab=vss}
N 1560 120 1580 120 {lab=vss}
N 1800 70 1800 90 {lab=vss}
N 1800 150 1800 170 {lab=vss}
N 1760 120 1780 120 {lab=vss}
N 1300 -250 1300 -230 {lab=vfb}
N 1300 -170 1300 -150 {lab=vss}
N 1440 -250 1440 -230 {lab=vout}
N 1440 -170 1440 -150 {lab=vss}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vout}
C {opin.sym} -400 -370 0 0 {name=p2 lab=vfb}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 0 -200 2 1 {name=rd1
W=2.85
L=34.86
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -250 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -150 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -40 -200 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 200 -200 2 1 {name=r1
W=2.85
L=34.86
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -250 0 1 {name=l4 sig_type=std_logic lab=vout}
C {lab_pin.sym} 200 -150 0 1 {name=l5 sig_type=std_logic lab=n1}
C {lab_pin.sym} 160 -200 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 400 -200 2 1 {name=r2
W=2.85
L=34.86
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -250 0 1 {name=l7 sig_type=std_logic lab=n1}
C {lab_pin.sym} 400 -150 0 1 {name=l8 sig_type=std_logic lab=n2}
C {lab_pin.sym} 360 -200 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 600 -200 2 1 {name=r3
W=2.85
L=34.86
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -250 0 1 {name=l10 sig_type=std_logic lab=n2}
C {lab_pin.sym} 600 -150 0 1 {name=l11 sig_type=std_logic lab=n3}
C {lab_pin.sym} 560 -200 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 800 -200 2 1 {name=r4
W=2.85
L=34.86
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -250 0 1 {name=l13 sig_type=std_logic lab=n3}
C {lab_pin.sym} 800 -150 0 1 {name=l14 sig_type=std_logic lab=n4}
C {lab_pin.sym} 760 -200 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 -200 2 1 {name=r5
W=2.85
L=34.86
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 -250 0 1 {name=l16 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1000 -150 0 1 {name=l17 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 960 -200 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 0 120 2 1 {name=r6
W=2.85
L=34.86
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 70 0 1 {name=l19 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 0 170 0 1 {name=l20 sig_type=std_logic lab=m1}
C {lab_pin.sym} -40 120 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 200 120 2 1 {name=r7
W=2.85
L=34.86
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 70 0 1 {name=l22 sig_type=std_logic lab=m1}
C {lab_pin.sym} 200 170 0 1 {name=l23 sig_type=std_logic lab=m2}
C {lab_pin.sym} 160 120 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 400 120 2 1 {name=r8
W=2.85
L=34.86
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 70 0 1 {name=l25 sig_type=std_logic lab=m2}
C {lab_pin.sym} 400 170 0 1 {name=l26 sig_type=std_logic lab=m3}
C {lab_pin.sym} 360 120 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 600 120 2 1 {name=r9
W=2.85
L=34.86
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 70 0 1 {name=l28 sig_type=std_logic lab=m3}
C {lab_pin.sym} 600 170 0 1 {name=l29 sig_type=std_logic lab=m4}
C {lab_pin.sym} 560 120 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 800 120 2 1 {name=r10
W=2.85
L=34.86
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 70 0 1 {name=l31 sig_type=std_logic lab=m4}
C {lab_pin.sym} 800 170 0 1 {name=l32 sig_type=std_logic lab=m5}
C {lab_pin.sym} 760 120 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 120 2 1 {name=r11
W=2.85
L=34.86
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 70 0 1 {name=l34 sig_type=std_logic lab=m5}
C {lab_pin.sym} 1000 170 0 1 {name=l35 sig_type=std_logic lab=m6}
C {lab_pin.sym} 960 120 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 120 2 1 {name=r12
W=2.85
L=34.86
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 70 0 1 {name=l37 sig_type=std_logic lab=m6}
C {lab_pin.sym} 1200 170 0 1 {name=l38 sig_type=std_logic lab=m7}
C {lab_pin.sym} 1160 120 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 120 2 1 {name=r13
W=2.85
L=34.86
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 70 0 1 {name=l40 sig_type=std_logic lab=m7}
C {lab_pin.sym} 1400 170 0 1 {name=l41 sig_type=std_logic lab=m8}
C {lab_pin.sym} 1360 120 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1600 120 2 1 {name=r14
W=2.85
L=34.86
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 70 0 1 {name=l43 sig_type=std_logic lab=m8}
C {lab_pin.sym} 1600 170 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1560 120 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1800 120 2 1 {name=rd2
W=2.85
L=34.86
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 70 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1800 170 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1760 120 0 0 {name=l48 sig_type=std_logic lab=vss}
C {capa.sym} 1300 -200 0 0 {name=cwire_vfb
m=1
value=5f
lvs_ignore=open}
C {lab_pin.sym} 1300 -250 0 1 {name=l49 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 1300 -150 0 1 {name=l50 sig_type=std_logic lab=vss}
C {capa.sym} 1440 -200 0 0 {name=cwire_vout
m=1
value=10f
lvs_ignore=open}
C {lab_pin.sym} 1440 -250 0 1 {name=l51 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1440 -150 0 1 {name=l52 sig_type=std_logic lab=vss}
