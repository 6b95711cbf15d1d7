novrail_ldo model fit, pass device and sense diode
* ==============================================================================
* pass_sweep.sp  pass and replica currents against gate drive
* ==============================================================================

* The model bench includes the kit's header and the cells ahead of this text.
.param vdd=1.8 vhold=1.4

* ------------------------------------------------------------------------------
* Supplies, reference and enable
* ------------------------------------------------------------------------------

vin   vin   0 pwl(0 0 10u {vdd})
vref0 vref0 0 pwl(0 0 10u 0.9)
rref  vref0 vref 10k
ven   en0   0 pwl(0 0 10u {vdd})
ren   en0   en 1k

* ------------------------------------------------------------------------------
* Leaf cells, with ammeters on the pins that the fit reads
* ------------------------------------------------------------------------------

xenable  vin 0 en on onb gate vout     ldo_enable
xbias    vin 0 vin on onb vout gate vbn ldo_bias
xota     vin 0 vbn vfb vref gate isense ldo_ota
xpass    vin 0 gate pass_out pass_sense ldo_pass
vpass    pass_out vout 0
vsense   pass_sense isense 0
xdivider vout vfb 0                    ldo_divider

* ------------------------------------------------------------------------------
* Gate swept, vout held
* ------------------------------------------------------------------------------

* vout stays at 0 V until 14 us so that the start-up device of ldo_bias fires.
vgate gate 0 pwl(0 0 10u {vdd} 20u {vdd-0.3} 220u {vdd-1.3})
vhold vout 0 pwl(0 0 14u 0 18u {vhold})

.control
tran 100n 220u
wrdata pass_sweep.txt v(gate) i(vpass) i(vsense) v(isense)
.endc

.end
