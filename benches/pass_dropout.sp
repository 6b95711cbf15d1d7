novrail_ldo pass dropout bench
* ==============================================================================
* pass_dropout.sp  pass current at dropout with the gate at its floor
* ==============================================================================

.param vdd=1.8

* ------------------------------------------------------------------------------
* Supply, gate at the OTA's 0.5 V output floor, output held at 1.4 V
* ------------------------------------------------------------------------------

vin   vin  0 {vdd}
vgate gate 0 0.5
vload vout 0 1.4

xdut vin 0 gate vout isense ldo_pass

* The replica drain sees the sense diode of ldo_ota, as in use.
xsense isense isense 0 0 sky130_fd_pr__nfet_01v8_lvt L=8 W=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1

.control
op
let ipass_ua = i(vload) * 1e6
print ipass_ua
.endc

.end
