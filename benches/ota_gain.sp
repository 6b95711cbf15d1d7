novrail_ldo OTA gain bench
* ==============================================================================
* ota_gain.sp  low-frequency gain of ldo_ota on the pass gate
* ==============================================================================

.param vdd=1.8 itail=0.567u

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

* The tail reference is a 4/8 diode, as in ldo_bias, fed with the sizing
* report's tail current at the corner.
vin   vin 0 {vdd}
ibias vin vbn {itail}
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* ------------------------------------------------------------------------------
* Inputs at 0.9 V common mode, 1 V differential, through 10 kOhm
* ------------------------------------------------------------------------------

vinp pin 0 dc 0.9 ac 0.5
vinn nin 0 dc 0.9 ac 0.5 180
rinp pin inp 10k
rinn nin inn 10k

xdut vin 0 vbn inp inn out isense ldo_ota

* ------------------------------------------------------------------------------
* Load: the pass device and its replica, as ldo_pass presents them
* ------------------------------------------------------------------------------

vdrain drain 0 1.4
xpass drain out vin vin sky130_fd_pr__pfet_01v8 L=0.4 W=175 nf=35
+ ad=26.1 as=26.1 pd=190.44 ps=190.44 nrd=0.00166 nrs=0.00166 sa=0 sb=0 sd=0 mult=1 m=1
xrep  isense out vin vin sky130_fd_pr__pfet_01v8 L=0.4 W=15 nf=3
+ ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0.0193 nrs=0.0193 sa=0 sb=0 sd=0 mult=1 m=1

* Open loop, the output rests where the pair's systematic offset puts it,
* about 0.65 to 1.0 V over the corners, inside the gate's range in regulation.
.control
op
let ota_out_v = v(out)
print ota_out_v
ac lin 1 10 10
let ota_gain_db = db(v(out))
print ota_gain_db
.endc

.end
