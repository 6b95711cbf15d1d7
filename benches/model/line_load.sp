novrail_ldo model reference, output level over load, supply and dropout
* ==============================================================================
* line_load.sp  output plateaus at two loads, two supplies and dropout
* ==============================================================================

.include ../../spice/ldo.spice

* The supply levels are the deck's own, because signoff sets vdd to the
* corner's supply.
.param vdd=1.8 vlow=1.7 vhigh=1.9 vdrop=1.2

* ------------------------------------------------------------------------------
* Supplies, reference and enable
* ------------------------------------------------------------------------------

*   0-60 us     start-up at 1.7 V, no load
*   60 us       100 uA
*   80-90 us    supply to 1.9 V
*   110 us      release to no load
*   150-155 us  supply down to 1.2 V with 50 uA
vin   vin   0 pwl(0 0 10u {vlow} 80u {vlow} 90u {vhigh} 150u {vhigh} 155u {vdrop})
vref0 vref0 0 pwl(0 0 10u 0.9)
rref  vref0 vref 10k
ven   en0   0 pwl(0 0 10u {vlow} 80u {vlow} 90u {vhigh} 150u {vhigh} 155u {vdrop})
ren   en0   en 1k

xdut vin 0 en vref vout ldo

cload vout 0 100p
iload vout 0 pwl(0 0 60u 0 60.1u 100u 110u 100u 110.1u 0 150u 0 150.1u 50u)

.control
save v(vout)
tran 20n 185u
wrdata line_load.txt v(vout)
.endc

.end
