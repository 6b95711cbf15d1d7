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
* vref comes through the 10 kOhm of every bench's reference, and vfb
* through the divider's 80 kOhm.
vref0 vref0 0 0.9
rref  vref0 vref 10k
vfb0  vfb0  0 0.9
rfb   vfb0  vfb 80k

xdut  vin 0 vbn vfb vref dsense ldo_detect

.control
dc vfb0 0.88 0.96 0.0005
let half_supply = v(vin)[0]/2
* The trip point is where dsense first crosses half the supply.
meas dc vfb_trip when v(dsense)=$&half_supply cross=1
let trip_mv = (vfb_trip - 0.9)*1e3
print trip_mv
.endc

.end
