novrail_ldo Miller capacitor bench
* ==============================================================================
* cc_value.sp  top-to-bottom capacitance of ldo_cc
* ==============================================================================

.param vgate=1.0 vout=1.4

* ------------------------------------------------------------------------------
* Plates at the no-load gate and output voltages
* ------------------------------------------------------------------------------

* Only the plate-to-plate current flows in vbot, because bot is held at AC
* ground; each plate's capacitance to substrate returns through ground.
vtop  top 0 dc {vgate} ac 1
vbot  bot 0 dc {vout}
xdut  top bot ldo_cc

.control
ac lin 1 100k 100k
let cc_pf = mag(i(vbot)) / (2 * pi * real(frequency)) * 1e12
print cc_pf
.endc

.end
