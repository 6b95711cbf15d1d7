novrail_ldo brown-out bench
* ==============================================================================
* brownout.sp  supply dip and return, vout peak and settling
* ==============================================================================

.include ../spice/ldo.spice

* dip 1 takes vin to 1.2 V for 20 us, dip 2 to 0 V for 2 us, each edge 1 us.
* The supply levels are fixed, so the corner's vdd is left unused.
.param dip=1 iload=0 vnom=1.7
.param vlow='dip == 1 ? 1.2 : 0'
.param tlow='dip == 1 ? 20u : 2u'
.param t_dn=80u
.param t_up='t_dn + 1u + tlow'

* ------------------------------------------------------------------------------
* Supplies, reference and enable
* ------------------------------------------------------------------------------

* en is driven from the same rail, so it dips with vin.
vin   vin   0 pwl(0 0 10u {vnom} {t_dn} {vnom} {t_dn + 1u} {vlow} {t_up} {vlow} {t_up + 1u} {vnom})
vref0 vref0 0 pwl(0 0 10u 0.9)
rref  vref0 vref 10k
ven   en0   0 pwl(0 0 10u {vnom} {t_dn} {vnom} {t_dn + 1u} {vlow} {t_up} {vlow} {t_up + 1u} {vnom})
ren   en0   en 1k

xdut vin 0 en vref vout ldo

* holds the return time for the measures
vtup tup 0 {t_up}

* The load is a resistor drawing iload at 1.4 V, so it stops drawing once the
* dip takes vout to ground.
cload vout 0 100p
rload vout 0 {iload > 0 ? 1.4/iload : 1e12}

.control
save v(vout) v(tup)
tran 20n 160u

* regulation before the dip, peak after the return, final level
meas tran t_return  find v(tup) at=1u
meas tran vout_early  find v(vout) at=70u
meas tran vout_before find v(vout) at=79.9u
meas tran peak_v      max  v(vout) from=$&t_return to=160u
meas tran vout_end    find v(vout) at=159.9u

* The settling time runs from the start of the return edge to the last
* crossing of the 1% band around the final level.
let drift = abs(vout_before - vout_early)
let outside = abs(v(vout) - vout_end) - 0.01*vout_end
meas tran outside_end find outside at=159.9u
if vout_before < 1.3 or vout_before > 1.5 or drift > 0.001*vout_before
  echo "Error: the output does not regulate before the dip"
  print vout_before drift
else
  print peak_v
  if vout_end < 1.3 or vout_end > 1.5 or outside_end > 0
    echo "Error: the output does not return to regulation"
    print vout_end outside_end
  else
    meas tran t_back when outside=0 cross=last
    let settle_us = (t_back - t_return)*1e6
    print settle_us
  end
end
.endc

.end
