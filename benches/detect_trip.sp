novrail_ldo overshoot detector bench
* ==============================================================================
* detect_trip.sp  trip point of ldo_detect above vref
* ==============================================================================

.param vdd=1.8

* ------------------------------------------------------------------------------
* Supply, bias and inputs
* ------------------------------------------------------------------------------

* vbn comes from a 4/8 diode at the OTA's 0.5 uA bias current, as in ldo_bias.
vin   vin  0 {vdd}
ibias vin  vbn 0.5u
xbias vbn  vbn 0 0 sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
vref  vref 0 0.9
vfb   vfb  0 0.9

* dup drives a copy of the discharge's 0.42/0.15 diode through a meter.
xdut  vin 0 vbn vfb vref dsense dup ldo_detect
vdup  dup dup_d 0
xdiode dup_d dup_d 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

.control
dc vfb 0.88 0.96 0.0005
* The trip point is where dup first hands on 1 nA.
meas dc vfb_trip when i(vdup)=1n cross=1
let trip_mv = (vfb_trip - 0.9)*1e3
print trip_mv
.endc

.end
