novrail_ldo macro load-step bench
* ==============================================================================
* macro_step.sp  1 to 100 uA load step on the extracted macro
* ==============================================================================

* The same step as benches/step.sp. No SPICE level is included: the macro's
* extraction defines ldo, with every route between the leaves.

.param vdd=1.8

* ------------------------------------------------------------------------------
* Supplies, reference and enable
* ------------------------------------------------------------------------------

vin   vin   0 pwl(0 0 10u {vdd})
vref0 vref0 0 pwl(0 0 10u 0.9)
rref  vref0 vref 10k
ven   en0   0 pwl(0 0 10u {vdd})
ren   en0   en 1k

xdut vin 0 en vref vout ldo

cload vout 0 100p
iload vout 0 pwl(0 0 10u 1u 60u 1u 60.1u 100u)

.control
save v(vout)
tran 20n 100u
meas tran vout_before find v(vout) at=59.9u
meas tran vout_low    min  v(vout) from=60u to=70u
meas tran vout_end    find v(vout) at=99.9u
let undershoot_mv = (vout_before - vout_low)*1e3
print undershoot_mv

let outside = abs(v(vout) - vout_end) - 0.01*vout_end
meas tran t_settled when outside=0 cross=last
let settle_us = (t_settled - 60e-6)*1e6
print settle_us
.endc

.end
