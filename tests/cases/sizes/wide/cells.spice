* Test input for check_sizes.tcl: the pass device 5 um wider than sizes.txt,
* and a resistor that sizes.txt does not list
.subckt ldo_ota vin vss vbn inp inn out
Xm1 nd inp tail vss sky130_fd_pr__nfet_01v8_lvt L=8 W=5 nf=1 m=1
Xm3 nd nd vin vin sky130_fd_pr__pfet_01v8 L=8 W=20 nf=1 m=1
.ends
.subckt ldo_pass vin gate vout
Xm1 vout gate vin vin sky130_fd_pr__pfet_01v8 L=0.4 W=180 nf=36 m=1
.ends
.subckt ldo_divider vout vfb vss
Xr1 vout vfb vss sky130_fd_pr__res_xhigh_po W=2.85 L=34.86 mult=1 m=1
Xr2 vfb vss vss sky130_fd_pr__res_xhigh_po W=2.85 L=34.86 mult=1 m=1
.ends
