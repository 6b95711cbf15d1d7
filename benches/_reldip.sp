novrail_ldo load-release bench
* ==============================================================================
* release.sp  100 to 1 uA load release with 100 ns edges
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
* Load: 100 uA from the ramp, released to 1 uA at 60 us
* ------------------------------------------------------------------------------

cload vout 0 100p
iload vout 0 pwl(0 0 10u 100u 60u 100u 60.1u 1u)

.control
save v(vout)
tran 20n 100u

* levels before the release and at the end
meas tran vout_before find v(vout) at=59.9u
meas tran vout_early  find v(vout) at=55u
meas tran vout_peak   max  v(vout) from=60u to=100u
meas tran vout_end    find v(vout) at=99.9u
meas tran vout_min min v(vout) from=61u to=100u
let dip_mv = (vout_before - vout_min)*1e3
print dip_mv

* The start-up ends near 55 us at ss_cold, so an output that still moves by
* 0.1% over the last 5 us before the release prints no figure.
let drift = abs(vout_before - vout_early)
if vout_before < 1.3 or vout_before > 1.5 or drift > 0.001*vout_before
  echo "Error: the output does not regulate before the release"
  print vout_before drift
else
  let overshoot_mv = (vout_peak - vout_before)*1e3
  print overshoot_mv
end

* The pass device only sources, so the excursion decays through the load
* and the divider alone. An output that ends outside regulation or outside
* the 1% band, or that never leaves the band, prints no settling time.
let outside = abs(v(vout) - vout_end) - 0.01*vout_end
meas tran outside_end  find outside at=99.9u
meas tran outside_most max  outside from=60u to=100u
if vout_end < 1.3 or vout_end > 1.5 or outside_end > 0 or outside_most < 0
  echo "Error: no last crossing of the 1% band after the release"
  print vout_end outside_end outside_most
else
  meas tran t_back when outside=0 cross=last
  let settle_us = (t_back - 60e-6)*1e6
  print settle_us
end
.endc

.end
