novrail_ldo quiescent current bench
* ==============================================================================
* iq.sp  supply current at no load after start-up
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

cload vout 0 100p

.tran 0.1u 100u

* Averaged over the last 20 us, once the start-up boost has switched off.
.meas tran isupply avg i(vin) from=80u to=100u
.meas tran iq_ua   param='-isupply*1e6'
.meas tran vout_iq find v(vout) at=99.9u

.end
