v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* ldo_cc.sch
* Miller compensation capacitor, ten MIM units
* typed out by draw_cells.py
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {8.1 pF array unit} -40 75 0 0 0.25 0.25 {layer=8}
T {8.1 pF array unit} 120 75 0 0 0.25 0.25 {layer=8}
T {8.1 pF array unit} 280 75 0 0 0.25 0.25 {layer=8}
T {8.1 pF array unit} 440 75 0 0 0.25 0.25 {layer=8}
T {8.1 pF array unit} 600 75 0 0 0.25 0.25 {layer=8}
T {8.1 pF array unit} 760 75 0 0 0.25 0.25 {layer=8}
T {8.1 pF array unit} 920 75 0 0 0.25 0.25 {layer=8}
T {8.1 pF array unit} 1080 75 0 0 0.25 0.25 {layer=8}
T {8.1 pF array unit} 1240 75 0 0 0.25 0.25 {layer=8}
T {8.1 pF array unit} 1400 75 0 0 0.25 0.25 {layer=8}
T {No wire load in this cell. The gate and vout wiring
is estimated in ldo_pass.} 0 160 0 0 0.25 0.25 {layer=8}
N 0 -50 0 -30 {lab=top}
N 0 30 0 50 {lab=bot}
N 160 -50 160 -30 {lab=top}
N 160 30 160 50 {lab=bot}
N 320 -50 320 -30 {lab=top}
N 320 30 320 50 {lab=bot}
N 480 -50 480 -30 {lab=top}
N 480 30 480 50 {lab=bot}
N 640 -50 640 -30 {lab=top}
N 640 30 640 50 {lab=bot}
N 800 -50 800 -30 {lab=top}
N 800 30 800 50 {lab=bot}
N 960 -50 960 -30 {lab=top}
N 960 30 960 50 {lab=bot}
N 1120 -50 1120 -30 {lab=top}
N 1120 30 1120 50 {lab=bot}
N 1280 -50 1280 -30 {lab=top}
N 1280 30 1280 50 {lab=bot}
N 1440 -50 1440 -30 {lab=top}
N 1440 30 1440 50 {lab=bot}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=top}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=c1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -50 0 1 {name=l1 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 50 0 1 {name=l2 sig_type=std_logic lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 0 0 0 {name=c2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 -50 0 1 {name=l3 sig_type=std_logic lab=top}
C {lab_pin.sym} 160 50 0 1 {name=l4 sig_type=std_logic lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=c3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 -50 0 1 {name=l5 sig_type=std_logic lab=top}
C {lab_pin.sym} 320 50 0 1 {name=l6 sig_type=std_logic lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=c4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 -50 0 1 {name=l7 sig_type=std_logic lab=top}
C {lab_pin.sym} 480 50 0 1 {name=l8 sig_type=std_logic lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=c5 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 -50 0 1 {name=l9 sig_type=std_logic lab=top}
C {lab_pin.sym} 640 50 0 1 {name=l10 sig_type=std_logic lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=c6 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -50 0 1 {name=l11 sig_type=std_logic lab=top}
C {lab_pin.sym} 800 50 0 1 {name=l12 sig_type=std_logic lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=c7 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 -50 0 1 {name=l13 sig_type=std_logic lab=top}
C {lab_pin.sym} 960 50 0 1 {name=l14 sig_type=std_logic lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 0 0 0 {name=c8 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 -50 0 1 {name=l15 sig_type=std_logic lab=top}
C {lab_pin.sym} 1120 50 0 1 {name=l16 sig_type=std_logic lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 0 0 0 {name=c9 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 -50 0 1 {name=l17 sig_type=std_logic lab=top}
C {lab_pin.sym} 1280 50 0 1 {name=l18 sig_type=std_logic lab=bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 0 0 0 {name=c10 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 -50 0 1 {name=l19 sig_type=std_logic lab=top}
C {lab_pin.sym} 1440 50 0 1 {name=l20 sig_type=std_logic lab=bot}
