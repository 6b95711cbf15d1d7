novrail_ldo bias reference bench
* ==============================================================================
* bias_ref.sp  reference current of ldo_bias per branch
* ==============================================================================

.param vdd=1.8 iref=0.567e-6

* ------------------------------------------------------------------------------
* Supply ramp, enable through 1 kOhm, boost and gate hold held off
* ------------------------------------------------------------------------------

* on follows the supply and onb stays at ground, so the reference starts on
* the ramp. vout at 1.4 V keeps the boost off, and the gate port is held
* where the OTA leaves it in regulation.
vin   vin   0 pwl(0 0 10u {vdd})
ron   vin   on  1k
ronb  onb   0   1k
vout  vout  0 1.4
vgate gate  0 1.0

* Only the vin pin, which feeds mp1 and mp2, is metered; vaux joins the
* supply ahead of the meter.
vmeter vin vin_ref 0
xdut   vin_ref 0 vin on onb vout gate vbn ldo_bias

* The expected current as a node, for the ratio below
vexpect expect 0 {iref*1e6}

* The OTA tail's gate as the load on vbn
xtail vin vbn 0 0 sky130_fd_pr__nfet_01v8 L=8 W=3.6 nf=1
+ ad=1.044 as=1.044 pd=7.78 ps=7.78 nrd=0.0806 nrs=0.0806 sa=0 sb=0 sd=0 mult=1 m=1

.control
save v(vbn) i(vmeter) v(expect)
tran 20n 40u

* Averaged over the last microsecond, because the trapezoidal steps ring on
* a source current
meas tran iref_pin avg i(vmeter) from=39u to=40u
let iref_ua = iref_pin / 2 * 1e6
meas tran iref_expect find v(expect) at=40u
let iref_ratio = iref_ua / iref_expect
print iref_ua iref_ratio
.endc

.end
