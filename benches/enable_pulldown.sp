novrail_ldo enable pull-down bench
* ==============================================================================
* enable_pulldown.sp  output pull-down on-resistance while disabled
* ==============================================================================

.param vdd=1.8

* ------------------------------------------------------------------------------
* Supply, en held low through 1 kOhm, output forced to 0.1 V
* ------------------------------------------------------------------------------

vin  vin  0 {vdd}
ven  ens  0 0
ren  ens  en 1k
vout vout 0 0.1

xdut vin 0 en on onb gate vout ldo_enable

.control
op
let rpd_kohm = 0.1 / -i(vout) / 1e3
print rpd_kohm
.endc

.end
