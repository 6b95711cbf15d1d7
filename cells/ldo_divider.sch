v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* ldo_divider.sch
* Feedback divider, fourteen xhigh_po units, lead capacitor
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Feedback divider} -120 -160 0 0 0.45 0.45 {layer=4}
T {vfb = 9/14 vout, 0.9 V at 1.4 V} -120 -115 0 0 0.3 0.3 {layer=8}
T {5 units above vfb} 200 120 0 0 0.3 0.3 {layer=4}
T {25 kOhm unit, 2.85 x 34.86 um:
1.4 V over 14 units is the 4 uA
minimum load of the pass device,
and about 100 um2 a unit holds
the ratio to 0.3% at 3 sigma} 200 160 0 0 0.25 0.25 {layer=8}
T {9 units below vfb} 200 680 0 0 0.3 0.3 {layer=4}
T {Shorted dummies, one at each
end of the drawn row} 240 860 0 0 0.25 0.25 {layer=8}
T {Bodies on the guard ring} -250 520 0 0 0.25 0.25 {layer=8}
T {Lead capacitor} 700 80 0 0 0.45 0.45 {layer=4}
T {top (c0) on vfb, bottom (c1, m3) on vout} 700 125 0 0 0.3 0.3 {layer=8}
T {Twelve 20 x 20 um units, 9.7 pF at tt: the most whose zero across the
five upper units stays 1.9 times above the crossover at every corner
(1.94 at ff_hot_1v7, 2.1 elsewhere), adding about 6 deg at ff_hot} 700 400 0 0 0.25 0.25 {layer=8}
T {The m3 bottom plate carries the larger substrate capacitance,
so it goes on the driven vout and vfb sees only the top plate} 700 470 0 0 0.25 0.25 {layer=8}
N -120 -60 0 -60 {lab=vout}
N 0 -60 0 -30 {lab=vout}
N 0 30 0 50 {}
N 0 110 0 130 {}
N 0 190 0 210 {}
N 0 270 0 290 {}
N 0 350 0 360 {lab=vfb}
N 0 360 0 370 {lab=vfb}
N 0 360 160 360 {lab=vfb}
N 0 430 0 450 {}
N 0 510 0 530 {}
N 0 590 0 610 {}
N 0 670 0 690 {}
N 0 750 0 770 {}
N 0 830 0 850 {}
N 0 910 0 930 {}
N 0 990 0 1010 {}
N 0 1070 0 1100 {lab=vss}
N -60 0 -20 0 {lab=vss}
N -60 80 -20 80 {lab=vss}
N -60 160 -20 160 {lab=vss}
N -60 240 -20 240 {lab=vss}
N -60 320 -20 320 {lab=vss}
N -60 400 -20 400 {lab=vss}
N -60 480 -20 480 {lab=vss}
N -60 560 -20 560 {lab=vss}
N -60 640 -20 640 {lab=vss}
N -60 720 -20 720 {lab=vss}
N -60 800 -20 800 {lab=vss}
N -60 880 -20 880 {lab=vss}
N -60 960 -20 960 {lab=vss}
N -60 1040 -20 1040 {lab=vss}
N -60 0 -60 80 {lab=vss}
N -60 80 -60 160 {lab=vss}
N -60 160 -60 240 {lab=vss}
N -60 240 -60 320 {lab=vss}
N -60 320 -60 400 {lab=vss}
N -60 400 -60 480 {lab=vss}
N -60 480 -60 560 {lab=vss}
N -60 560 -60 640 {lab=vss}
N -60 640 -60 720 {lab=vss}
N -60 720 -60 800 {lab=vss}
N -60 800 -60 880 {lab=vss}
N -60 880 -60 960 {lab=vss}
N -60 960 -60 1040 {lab=vss}
N -60 1040 -60 1100 {lab=vss}
N -120 1100 -60 1100 {lab=vss}
N -60 1100 0 1100 {lab=vss}
N 0 1100 200 1100 {lab=vss}
N 200 1100 240 1100 {lab=vss}
N 240 1100 280 1100 {lab=vss}
N 280 1100 480 1100 {lab=vss}
N 480 1100 520 1100 {lab=vss}
N 520 1100 560 1100 {lab=vss}
N 220 980 200 980 {lab=vss}
N 200 980 200 1100 {lab=vss}
N 240 950 280 950 {lab=vss}
N 280 950 280 1100 {lab=vss}
N 240 1010 240 1100 {lab=vss}
N 500 980 480 980 {lab=vss}
N 480 980 480 1100 {lab=vss}
N 520 950 560 950 {lab=vss}
N 560 950 560 1100 {lab=vss}
N 520 1010 520 1100 {lab=vss}
N 700 210 700 270 {lab=vfb}
N 700 330 700 360 {lab=vout}
N 800 210 800 270 {lab=vfb}
N 800 330 800 360 {lab=vout}
N 900 210 900 270 {lab=vfb}
N 900 330 900 360 {lab=vout}
N 1000 210 1000 270 {lab=vfb}
N 1000 330 1000 360 {lab=vout}
N 1100 210 1100 270 {lab=vfb}
N 1100 330 1100 360 {lab=vout}
N 1200 210 1200 270 {lab=vfb}
N 1200 330 1200 360 {lab=vout}
N 1300 210 1300 270 {lab=vfb}
N 1300 330 1300 360 {lab=vout}
N 1400 210 1400 270 {lab=vfb}
N 1400 330 1400 360 {lab=vout}
N 1500 210 1500 270 {lab=vfb}
N 1500 330 1500 360 {lab=vout}
N 1600 210 1600 270 {lab=vfb}
N 1600 330 1600 360 {lab=vout}
N 1700 210 1700 270 {lab=vfb}
N 1700 330 1700 360 {lab=vout}
N 700 210 800 210 {lab=vfb}
N 700 360 800 360 {lab=vout}
N 800 210 900 210 {lab=vfb}
N 800 360 900 360 {lab=vout}
N 900 210 1000 210 {lab=vfb}
N 900 360 1000 360 {lab=vout}
N 1000 210 1100 210 {lab=vfb}
N 1000 360 1100 360 {lab=vout}
N 1100 210 1200 210 {lab=vfb}
N 1100 360 1200 360 {lab=vout}
N 1200 210 1300 210 {lab=vfb}
N 1200 360 1300 360 {lab=vout}
N 1300 210 1400 210 {lab=vfb}
N 1300 360 1400 360 {lab=vout}
N 1400 210 1500 210 {lab=vfb}
N 1400 360 1500 360 {lab=vout}
N 1500 210 1600 210 {lab=vfb}
N 1500 360 1600 360 {lab=vout}
N 1600 210 1700 210 {lab=vfb}
N 1600 360 1700 360 {lab=vout}
N 1800 210 1800 270 {lab=vfb}
N 1800 330 1800 360 {lab=vout}
N 1700 210 1800 210 {lab=vfb}
N 1700 360 1800 360 {lab=vout}
C {iopin.sym} -120 -60 0 1 {name=p1 lab=vout}
C {opin.sym} 160 360 0 0 {name=p2 lab=vfb}
C {iopin.sym} -120 1100 0 1 {name=p3 lab=vss}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 0 0 0 {name=r1
L=34.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 80 0 0 {name=r2
L=34.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 160 0 0 {name=r3
L=34.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 240 0 0 {name=r4
L=34.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 320 0 0 {name=r5
L=34.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 400 0 0 {name=r6
L=34.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 480 0 0 {name=r7
L=34.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 560 0 0 {name=r8
L=34.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 640 0 0 {name=r9
L=34.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 720 0 0 {name=r10
L=34.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 800 0 0 {name=r11
L=34.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 880 0 0 {name=r12
L=34.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 960 0 0 {name=r13
L=34.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 0 1040 0 0 {name=r14
L=34.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 240 980 0 0 {name=rd1
L=34.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_2p85.sym} 520 980 0 0 {name=rd2
L=34.86
model=res_xhigh_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 210 0 0 {name=l1 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 700 360 0 0 {name=l2 sig_type=std_logic lab=vout}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 300 0 0 {name=c1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=c2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=c3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 300 0 0 {name=c4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 300 0 0 {name=c5 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=c6 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 300 0 0 {name=c7 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 300 0 0 {name=c8 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 300 0 0 {name=c9 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=c10 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 300 0 0 {name=c11 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=c12 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
