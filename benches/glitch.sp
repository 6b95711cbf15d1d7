novrail_ldo enable glitch bench
* ==============================================================================
* glitch.sp  short low pulse on en after start-up, no load
* ==============================================================================

.include ../spice/ldo.spice

.param vdd=1.8 width=20n

* ------------------------------------------------------------------------------
* Supplies, reference and enable
* ------------------------------------------------------------------------------

* en falls at 60 us for width, with 1 ns edges.
vin   vin   0 pwl(0 0 10u {vdd})
vref0 vref0 0 pwl(0 0 10u 0.9)
rref  vref0 vref 10k
ven   en0   0 pwl(0 0 10u {vdd} 60u {vdd} 60.001u 0 '60.001u + width' 0 '60.002u + width' {vdd})
ren   en0   en 1k

xdut vin 0 en vref vout ldo

cload vout 0 100p

.control
save v(vout)
tran 20n 140u

* The output before the pulse is its final value, and the last crossing of
* the 1% band is the return. An output still outside at the end prints no
* figure.
meas tran vout_before find v(vout) at=59.9u
let outside = abs(v(vout) - vout_before) - 0.01*vout_before
meas tran outside_end  find outside at=139.9u
meas tran outside_most max  outside from=60u to=140u
if outside_end > 0
  echo "Error: the output is not back within 1% at the end of the run"
  print outside_end
else
  if outside_most < 0
    let recover_us = 0
  else
    meas tran t_back when outside=0 cross=last
    let recover_us = (t_back - 60e-6)*1e6
  end
  print recover_us
end
.endc

.end
