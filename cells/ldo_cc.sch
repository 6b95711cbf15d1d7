v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* ldo_cc.sch
* Miller compensation capacitor, ten MIM units
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Miller capacitor} -120 -220 0 0 0.45 0.45 {layer=4}
T {top on the pass gate, bot on vout} -120 -170 0 0 0.3 0.3 {layer=8}
T {Ten 20 x 20 um units, 8.1 pF at tt: unity gain stays at 45 kHz or more
at ss_cold up to 10.28 units, and at 85 kHz or less at ff_hot from 9.50 units} 0 120 0 0 0.25 0.25 {layer=8}
T {The m3 bottom plate carries the larger substrate capacitance,
so it goes on vout and the high-impedance gate sees only the top plate} 0 180 0 0 0.25 0.25 {layer=8}
N -120 -80 0 -80 {lab=top}
N 0 -80 140 -80 {lab=top}
N 140 -80 280 -80 {lab=top}
N 280 -80 420 -80 {lab=top}
N 420 -80 560 -80 {lab=top}
N 560 -80 700 -80 {lab=top}
N 700 -80 840 -80 {lab=top}
N 840 -80 980 -80 {lab=top}
N 980 -80 1120 -80 {lab=top}
N 1120 -80 1260 -80 {lab=top}
N 0 -80 0 -30 {lab=top}
N 140 -80 140 -30 {lab=top}
N 280 -80 280 -30 {lab=top}
N 420 -80 420 -30 {lab=top}
N 560 -80 560 -30 {lab=top}
N 700 -80 700 -30 {lab=top}
N 840 -80 840 -30 {lab=top}
N 980 -80 980 -30 {lab=top}
N 1120 -80 1120 -30 {lab=top}
N 1260 -80 1260 -30 {lab=top}
N -120 80 0 80 {lab=bot}
N 0 80 140 80 {lab=bot}
N 140 80 280 80 {lab=bot}
N 280 80 420 80 {lab=bot}
N 420 80 560 80 {lab=bot}
N 560 80 700 80 {lab=bot}
N 700 80 840 80 {lab=bot}
N 840 80 980 80 {lab=bot}
N 980 80 1120 80 {lab=bot}
N 1120 80 1260 80 {lab=bot}
N 0 30 0 80 {lab=bot}
N 140 30 140 80 {lab=bot}
N 280 30 280 80 {lab=bot}
N 420 30 420 80 {lab=bot}
N 560 30 560 80 {lab=bot}
N 700 30 700 80 {lab=bot}
N 840 30 840 80 {lab=bot}
N 980 30 980 80 {lab=bot}
N 1120 30 1120 80 {lab=bot}
N 1260 30 1260 80 {lab=bot}
C {iopin.sym} -120 -80 0 1 {name=p1 lab=top}
C {iopin.sym} -120 80 0 1 {name=p2 lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=c1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 0 0 0 {name=c2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 0 0 0 {name=c3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 0 0 0 {name=c4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 0 0 0 {name=c5 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=c6 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=c7 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 0 0 0 {name=c8 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 0 0 0 {name=c9 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 0 0 0 {name=c10 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
