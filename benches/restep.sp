novrail_ldo repeated load-step bench
* ==============================================================================
* restep.sp  second 1 to 100 uA step, 20 us after a step down
* ==============================================================================

.include ../spice/ldo.spice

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

* ------------------------------------------------------------------------------
* Load: up at 60 us, down at 100 us, up again at 120 us, 100 ns edges
* ------------------------------------------------------------------------------

* The step down discharges the kick node of the OTA tail, so the second step
* up finds the fast path still recovering.
cload vout 0 100p
iload vout 0 pwl(0 0 10u 1u 60u 1u 60.1u 100u 100u 100u 100.1u 1u 120u 1u 120.1u 100u)

.control
save v(vout)
tran 20n 160u
meas tran vout_before find v(vout) at=119.9u
meas tran vout_low    min  v(vout) from=120u to=130u
meas tran vout_end    find v(vout) at=159.9u
let restep_mv = (vout_before - vout_low)*1e3
print restep_mv

let outside = abs(v(vout) - vout_end) - 0.01*vout_end
meas tran t_settled when outside=0 cross=last
let settle_us = (t_settled - 120e-6)*1e6
print settle_us
.endc

.end
