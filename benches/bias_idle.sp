novrail_ldo bias idle bench
* ==============================================================================
* bias_idle.sp  ldo_bias supply current against its reference in regulation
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

* ------------------------------------------------------------------------------
* ldo_amp cell by cell, ldo_bias fed through its own meter
* ------------------------------------------------------------------------------

vbias_meter vin vin_bias 0
xenable  vin      0 en on onb gate vout      ldo_enable
xbias    vin_bias 0 on onb vout vbn          ldo_bias
xota     vin      0 vbn vfb vref gate isense ldo_ota
xpass    vin      gate vout isense           ldo_pass
xcc      gate     vout                       ldo_cc
xdivider vout     vfb 0                      ldo_divider

cload vout 0 100p

.control
* The mirror currents are read from the device models. ldo_bias stays
* schematic, and signoff keeps the xschem instance names of schematic cells.
save v(vout) i(vbias_meter)
save @m.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
save @m.xbias.xmp2.msky130_fd_pr__pfet_01v8[id]
tran 0.1u 100u

* Averaged over the last 20 us, as in the quiescent bench. The difference is
* taken sample by sample, because a meas result keeps only seven digits.
let id_mp1 = @m.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]
let id_mp2 = @m.xbias.xmp2.msky130_fd_pr__pfet_01v8[id]
let iref   = abs(id_mp1) + abs(id_mp2)
let excess = i(vbias_meter) - iref
meas tran ibias_idle  avg i(vbias_meter) from=80u to=100u
meas tran iref_idle   avg iref           from=80u to=100u
meas tran excess_idle avg excess         from=80u to=100u
meas tran vout_idle   find v(vout)       at=99.9u

if vout_idle > 1.3 and vout_idle < 1.5
  let ibias_ua  = ibias_idle*1e6
  let iref_ua   = iref_idle*1e6
  let excess_ua = excess_idle*1e6
  print ibias_ua iref_ua excess_ua
else
  echo "Error: the output does not regulate"
  print vout_idle
end
.endc

.end
