novrail_ldo supply-step bench
* ==============================================================================
* line_step.sp  0.2 V supply step up and back down in 1 us
* ==============================================================================

.include ../spice/ldo.spice

* signoff writes the corner's vdd after these lines, so the supply levels
* come from vlow and vhigh and vdd is left unused.
.param vlow=1.7 vhigh=1.9 iload=10u

* ------------------------------------------------------------------------------
* Supplies, reference and enable
* ------------------------------------------------------------------------------

* vin steps up at 60 us and back down at 100 us. en stays at the low level,
* so the step reaches the regulator through vin alone.
vin   vin   0 pwl(0 0 10u {vlow} 60u {vlow} 61u {vhigh} 100u {vhigh} 101u {vlow})
vref0 vref0 0 pwl(0 0 10u 0.9)
rref  vref0 vref 10k
ven   en0   0 pwl(0 0 10u {vlow})
ren   en0   en 1k

xdut vin 0 en vref vout ldo

cload vout 0 100p
iload vout 0 pwl(0 0 10u {iload})

.control
save v(vout)
tran 20n 140u

* levels before each step and at the end
meas tran vout_early      find v(vout) at=55u
meas tran vout_before_up  find v(vout) at=59.9u
meas tran vout_high       max  v(vout) from=60u to=100u
meas tran vout_late       find v(vout) at=95u
meas tran vout_before_dn  find v(vout) at=99.9u
meas tran vout_low        min  v(vout) from=100u to=140u
meas tran vout_end        find v(vout) at=139.9u

* Each step must start from a regulating output that moves by less than 0.1%
* over the 5 us before it, and the step down must end within 1% of the level
* before the step up, or its figure is not printed.
let drift_up = abs(vout_before_up - vout_early)
let drift_dn = abs(vout_before_dn - vout_late)
let return_dn = abs(vout_end - vout_before_up)
if vout_before_up < 1.3 or vout_before_up > 1.5 or drift_up > 0.001*vout_before_up
  echo "Error: the output does not regulate before the step up"
  print vout_before_up drift_up
else
  let rise_mv = (vout_high - vout_before_up)*1e3
  print rise_mv
end
if vout_before_dn < 1.3 or vout_before_dn > 1.5 or drift_dn > 0.001*vout_before_dn or return_dn > 0.01*vout_before_up
  echo "Error: the output is not steady around the step down"
  print vout_before_dn drift_dn return_dn
else
  let fall_mv = (vout_before_dn - vout_low)*1e3
  print fall_mv
end
.endc

.end
