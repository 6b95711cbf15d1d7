novrail_ldo output noise bench
* ==============================================================================
* noise.sp  output noise with the poly resistor bodies restored
* ==============================================================================

.include ../spice/ldo.spice

.param vdd=1.8 iload=10u

* KLU gives wrong .noise results, so the sparse solver is named here.
.options sparse

* ------------------------------------------------------------------------------
* Supplies, reference and enable
* ------------------------------------------------------------------------------

* vin's ac unit only names the input of the noise run, and is off in the
* ac runs.
vin   vin   0 dc {vdd} ac 1
vref0 vref0 0 0.9
rref  vref0 vref 10k
ven   en0   0 {vdd}
ren   en0   en 1k

xdut vin 0 en vref vout ldo

cload vout 0 100p
iload vout 0 {iload}

* The simulator's temperature in C, for kT
btemp temperature 0 v=temper

* ------------------------------------------------------------------------------
* Unit currents across the poly resistor bodies
* ------------------------------------------------------------------------------

* The kit's res_xhigh_po body (from t1 to t2 inside each instance) is a
* behavioural resistor and makes no noise. Its thermal noise is put back from
* a unit current across it, one ac run each.

* The names are the extraction's, and a new layout can renumber them. A name
* that is gone stops the run, and the span check below stops it when a unit
* is left off. The two dummies of each cell sit on vss at both ends and
* carry no signal, so they are not listed.

idivider3  xdut.xdivider.x3.x0.t1    xdut.xdivider.x3.x0.t2    dc 0 ac 0
idivider5  xdut.xdivider.x5.x0.t1    xdut.xdivider.x5.x0.t2    dc 0 ac 0
idivider6  xdut.xdivider.x6.x0.t1    xdut.xdivider.x6.x0.t2    dc 0 ac 0
idivider9  xdut.xdivider.x9.x0.t1    xdut.xdivider.x9.x0.t2    dc 0 ac 0
idivider10 xdut.xdivider.x10.x0.t1   xdut.xdivider.x10.x0.t2   dc 0 ac 0
idivider11 xdut.xdivider.x11.x0.t1   xdut.xdivider.x11.x0.t2   dc 0 ac 0
idivider14 xdut.xdivider.x14.x0.t1   xdut.xdivider.x14.x0.t2   dc 0 ac 0
idivider17 xdut.xdivider.x17.x0.t1   xdut.xdivider.x17.x0.t2   dc 0 ac 0
idivider21 xdut.xdivider.x21.x0.t1   xdut.xdivider.x21.x0.t2   dc 0 ac 0
idivider22 xdut.xdivider.x22.x0.t1   xdut.xdivider.x22.x0.t2   dc 0 ac 0
idivider23 xdut.xdivider.x23.x0.t1   xdut.xdivider.x23.x0.t2   dc 0 ac 0
idivider24 xdut.xdivider.x24.x0.t1   xdut.xdivider.x24.x0.t2   dc 0 ac 0
idivider25 xdut.xdivider.x25.x0.t1   xdut.xdivider.x25.x0.t2   dc 0 ac 0
idivider26 xdut.xdivider.x26.x0.t1   xdut.xdivider.x26.x0.t2   dc 0 ac 0

ibias3     xdut.xamp.xbias.x3.x0.t1   xdut.xamp.xbias.x3.x0.t2   dc 0 ac 0
ibias13    xdut.xamp.xbias.x13.x0.t1  xdut.xamp.xbias.x13.x0.t2  dc 0 ac 0
ibias14    xdut.xamp.xbias.x14.x0.t1  xdut.xamp.xbias.x14.x0.t2  dc 0 ac 0
ibias30    xdut.xamp.xbias.x30.x0.t1  xdut.xamp.xbias.x30.x0.t2  dc 0 ac 0

* The noise and ac runs need an operating point. These guesses steer it to
* the regulating solution, and the op is checked before any figure is printed.
.nodeset v(vout)=1.4 v(xdut.vfb)=0.9 v(xdut.xamp.gate)=1.0 v(xdut.xamp.vbn)=0.6

.control
op

* ------------------------------------------------------------------------------
* Operating point and the bodies' resistance
* ------------------------------------------------------------------------------

* res_xhigh_po can give a false op that still lands vout near 1.4 V, with
* the reference collapsed, so vbn is checked too.
let vout_op = v(vout)
let vbn_op = v(xdut.xamp.vbn)
let kelvin = v(temperature) + 273.15
let four_kt = 4*1.380649e-23*kelvin

* Each body's resistance is its drop over its current, and the drops of the
* whole resistors, heads included, must add up to each string's span.
let divider_span = 0
foreach index 3 5 6 9 10 11 14 17 21 22 23 24 25 26
  let current = abs(@r.xdut.xdivider.x{$index}.x0.rend1[i])
  let body = abs(v(xdut.xdivider.x{$index}.x0.t1) - v(xdut.xdivider.x{$index}.x0.t2))
  let heads = @r.xdut.xdivider.x{$index}.x0.rend1[r] + @r.xdut.xdivider.x{$index}.x0.rend2[r]
  let rdivider{$index} = body/current
  let divider_span = divider_span + body + current*heads
end
let bias_span = 0
foreach index 3 13 14 30
  let current = abs(@r.xdut.xamp.xbias.x{$index}.x0.rend1[i])
  let body = abs(v(xdut.xamp.xbias.x{$index}.x0.t1) - v(xdut.xamp.xbias.x{$index}.x0.t2))
  let heads = @r.xdut.xamp.xbias.x{$index}.x0.rend1[r] + @r.xdut.xamp.xbias.x{$index}.x0.rend2[r]
  let rbias{$index} = body/current
  let bias_span = bias_span + body + current*heads
end
let divider_miss = abs(divider_span/v(vout) - 1)
let bias_miss = abs(bias_span/v(xdut.xamp.xbias.net1) - 1)

* ------------------------------------------------------------------------------
* Noise as the kit models it
* ------------------------------------------------------------------------------

if vout_op > 1.3 and vout_op < 1.5 and vbn_op > 0.3 and vbn_op < 1.2 and divider_miss < 1e-3 and bias_miss < 1e-3
  noise v(vout) vin dec 20 10 100k 1

  * Each listed resistor's two heads must stand in the kit's summary.
  let heads_power = 0
  foreach index 3 5 6 9 10 11 14 17 21 22 23 24 25 26
    let heads_power = heads_power + onoise_total_r.xdut.xdivider.x{$index}.x0.rend1^2
    let heads_power = heads_power + onoise_total_r.xdut.xdivider.x{$index}.x0.rend2^2
  end
  foreach index 3 13 14 30
    let heads_power = heads_power + onoise_total_r.xdut.xamp.xbias.x{$index}.x0.rend1^2
    let heads_power = heads_power + onoise_total_r.xdut.xamp.xbias.x{$index}.x0.rend2^2
  end

  alter vin acmag = 0
  save vout
  setplot noise1
  let density_kit = onoise_spectrum
  let added_divider = 0*density_kit
  let added_bias = 0*density_kit

  * ----------------------------------------------------------------------------
  * Bodies restored, one unit current at a time
  * ----------------------------------------------------------------------------

  foreach index 3 5 6 9 10 11 14 17 21 22 23 24 25 26
    alter idivider{$index} acmag = 1
    ac dec 20 10 100k
    set transfer = $curplot
    alter idivider{$index} acmag = 0
    setplot noise1
    let added_divider = added_divider + op1.four_kt/op1.rdivider{$index}*mag({$transfer}.v(vout))^2
  end
  foreach index 3 13 14 30
    alter ibias{$index} acmag = 1
    ac dec 20 10 100k
    set transfer = $curplot
    alter ibias{$index} acmag = 0
    setplot noise1
    let added_bias = added_bias + op1.four_kt/op1.rbias{$index}*mag({$transfer}.v(vout))^2
  end
  let density_restored = sqrt(density_kit^2 + added_divider + added_bias)

  * ----------------------------------------------------------------------------
  * Totals, spot densities and the curve
  * ----------------------------------------------------------------------------

  * Trapezoids over the 81 points of the grid, 10 Hz to 100 kHz. Point 40 is
  * 1 kHz.
  let f = real(frequency)
  let width = f[1,80] - f[0,79]
  let divider_power = mean(0.5*(added_divider[0,79] + added_divider[1,80])*width)*80
  let bias_power = mean(0.5*(added_bias[0,79] + added_bias[1,80])*width)*80
  let spot_miss = abs(f[40]/1e3 - 1)
  set wr_singlescale
  wrdata noise.dat density_kit density_restored

  setplot new
  let kit_uv = noise2.onoise_total*1e6
  let rref_uv = noise2.onoise_total_rref*1e6
  let heads_uv = sqrt(noise2.heads_power)*1e6
  let divider_uv = sqrt(noise1.divider_power)*1e6
  let bias_uv = sqrt(noise1.bias_power)*1e6
  let restored_uv = sqrt(noise2.onoise_total^2 + noise1.divider_power + noise1.bias_power)*1e6
  let kit_1k_nv = noise1.density_kit[40]*1e9
  let restored_1k_nv = noise1.density_restored[40]*1e9
  let vout_op = op1.vout_op
  let vbn_op = op1.vbn_op
  let temp_c = op1.kelvin - 273.15
  if noise1.spot_miss < 1e-6
    print vout_op vbn_op temp_c
    print kit_uv rref_uv heads_uv divider_uv bias_uv restored_uv kit_1k_nv restored_1k_nv
  else
    echo "Error: point 40 of the grid is not 1 kHz"
  end
else
  echo "Error: the operating point does not regulate, or the bodies do not span their strings"
  print vout_op vbn_op divider_miss bias_miss
end
.endc

.end
