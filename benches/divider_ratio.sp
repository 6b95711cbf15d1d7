novrail_ldo divider ratio bench
* ==============================================================================
* divider_ratio.sp  vfb over vout with the OTA input as load
* ==============================================================================

.param vdd=1.8 vout=1.4

* ------------------------------------------------------------------------------
* Regulated output and the divider
* ------------------------------------------------------------------------------

vout  vout 0 {vout}
xdut  vout vfb 0 ldo_divider

* ------------------------------------------------------------------------------
* Load on vfb: the inp device of ldo_ota
* ------------------------------------------------------------------------------

* Tail at the 0.37 V of the sizing report, drain one mirror VSG below vin
vtail  tail  0 0.37
vdiode diode 0 {vdd - 0.75}
xinp   diode vfb tail 0 sky130_fd_pr__nfet_01v8_lvt L=8 W=5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

.nodeset v(vfb)=0.9

.control
op
let ratio = v(vfb)/v(vout)
print ratio
.endc

.end
