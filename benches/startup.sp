novrail_ldo start-up bench
* ==============================================================================
* startup.sp  supply ramp, enable with the supply or later
* ==============================================================================

.include ../spice/ldo.spice

.param vdd=1.8 iload=0 en_delay=0 t_ramp=10u

* en follows the ramp when en_delay is 0, else it steps with a 1 ns edge
* en_delay after the ramp has ended.
.param en_start='en_delay > 0 ? t_ramp + en_delay : 1n'
.param en_high='en_delay > 0 ? t_ramp + en_delay + 1n : t_ramp'

* ------------------------------------------------------------------------------
* Supplies, reference and enable
* ------------------------------------------------------------------------------

vin   vin   0 pwl(0 0 {t_ramp} {vdd})
vref0 vref0 0 pwl(0 0 {t_ramp} 0.9)
rref  vref0 vref 10k
ven   en0   0 pwl(0 0 {en_start} 0 {en_high} {vdd})
ren   en0   en 1k

xdut vin 0 en vref vout ldo

cload vout 0 100p
iload vout 0 {iload}

.control
save v(vout) v(en) v(vin)
tran 20n 140u

* enable time at half the supply, settling to 1% of the final value
meas tran vin_end find v(vin) at=139.9u
let en_half = vin_end/2
meas tran t_enable when v(en)=$&en_half cross=1
meas tran vout_final find v(vout) at=139.9u
let outside = abs(v(vout) - vout_final) - 0.01*vout_final
meas tran t_settled when outside=0 cross=last
meas tran vout_peak max v(vout)
let settle_us = (t_settled - t_enable)*1e6
print settle_us
.endc

.end
