novrail_ldo bias idle bench
* ==============================================================================
* bias_idle.sp  start-up, boost and gate hold current in regulation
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
* ldo_amp cell by cell, the vaux pin of ldo_bias metered
* ------------------------------------------------------------------------------

vaux_meter vin vaux 0
xenable  vin 0 en on onb gate vout           ldo_enable
xbias    vin 0 vaux on onb vout gate vbn     ldo_bias
xota     vin 0 vbn vfb vref gate isense      ldo_ota
xpass    vin 0 gate vout isense              ldo_pass
xcc      gate vout                           ldo_cc
xdivider vout vfb 0                          ldo_divider

cload vout 0 100p

.control
save v(vout) i(vaux_meter)
tran 0.1u 100u

* Averaged over the last 20 us, as in the quiescent bench
meas tran iaux_idle avg i(vaux_meter) from=80u to=100u
meas tran vout_idle find v(vout)      at=99.9u

if vout_idle > 1.3 and vout_idle < 1.5
  let aux_ua = iaux_idle*1e6
  print aux_ua
else
  echo "Error: the output does not regulate"
  print vout_idle
end
.endc

.end
