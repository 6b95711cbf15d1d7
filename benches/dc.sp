novrail_ldo dc bench
* ==============================================================================
* dc.sp  output voltage at 0, 10 and 100 uA after one start-up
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
* Load: 100 pF and a sink stepping 0, 10, 100 uA with 100 ns edges
* ------------------------------------------------------------------------------

cload vout 0 100p
iload vout 0 pwl(0 0 60u 0 60.1u 10u 80u 10u 80.1u 100u)

.tran 0.1u 100u

.meas tran vout_0   find v(vout) at=59.9u
.meas tran vout_10  find v(vout) at=79.9u
.meas tran vout_100 find v(vout) at=99.9u
.meas tran vout_min param='min(min(vout_0, vout_10), vout_100)'
.meas tran vout_max param='max(max(vout_0, vout_10), vout_100)'

.end
