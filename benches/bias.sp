novrail_ldo bias start-up bench
* ==============================================================================
* bias.sp  reference start with the supply steady
* ==============================================================================

.include ../spice/ldo.spice

.param vdd=1.8

* ------------------------------------------------------------------------------
* Supplies, reference and enable
* ------------------------------------------------------------------------------

* en is held low through the ramp and asserted at 20 us, when vin is steady,
* because only then does the reference depend on its start-up device.
vin   vin   0 pwl(0 0 10u {vdd})
vref0 vref0 0 pwl(0 0 10u 0.9)
rref  vref0 vref 10k
ven   en0   0 pwl(0 0 20u 0 20.001u {vdd})
ren   en0   en 1k

* ------------------------------------------------------------------------------
* ldo_bias with its real loads
* ------------------------------------------------------------------------------

* vout is left on its capacitor, so the boost branch stays on, and isense is
* left to the OTA's own sense diode. Only the vin pin of ldo_bias, which feeds
* the two reference branches, is metered.
vbias_meter vin vin_bias 0
xenable vin 0 en on onb gate vout                ldo_enable
xbias   vin_bias 0 vin on onb vout gate vbn      ldo_bias
xota    vin 0 vbn vref vref gate isense  ldo_ota

cload vout 0 100p

.control
save v(vout) v(vbn) i(vbias_meter)
tran 20n 40u

* Supply current of ldo_bias 20 us after enable, averaged over the last
* microsecond, because the trapezoidal steps ring on a source current.
meas tran ibias avg i(vbias_meter) from=39u to=40u
meas tran vbn_end find v(vbn) at=40u
let ibias_ua = ibias*1e6
print ibias_ua
.endc

.end
