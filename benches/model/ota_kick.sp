novrail_ldo model fit, OTA, kick, capacitors and enable
* ==============================================================================
* ota_kick.sp  OTA current, tail kick, capacitances and start-up
* ==============================================================================

* The model bench includes the kit's header and the cells ahead of this text,
* and sets vg_low and vg_high, the gate voltages at 5 and 104 uA.
.param vdd=1.8 vg_low=0.98 vg_high=0.80

* ------------------------------------------------------------------------------
* Supplies, reference and enable
* ------------------------------------------------------------------------------

vin   vin   0 pwl(0 0 10u {vdd})
vref0 vref0 0 pwl(0 0 10u 0.9)
rref  vref0 vref 10k
ven   en0   0 pwl(0 0 10u {vdd} 106u {vdd} 106.001u 0 108u 0 108.001u {vdd})
ren   en0   en 1k

* ------------------------------------------------------------------------------
* Leaf cells, with ammeters on the pins that the fit reads
* ------------------------------------------------------------------------------

xenable  vin 0 en on onb gate vout       ldo_enable
xbias    vin 0 vin on onb vout gate vbn  ldo_bias
xota     vin 0 vbn vfb vref ota_out isense ldo_ota
vota     ota_out gate 0
vgatepin gate gate_pass 0
xpass    vin 0 gate_pass pass_out pass_sense ldo_pass
vpass    pass_out vout 0
vsense   pass_sense isense 0
vdivider vout divider_top 0
xdivider divider_top vfb 0               ldo_divider
vccpin   vout cc_bottom 0
xcc      cc_top cc_bottom                ldo_cc

* ------------------------------------------------------------------------------
* Gate and vout held, phase by phase
* ------------------------------------------------------------------------------

* 25-60 us   vout 0.6 to 1.15 V, then 1.15 to 1.5 V at vg_low: boost, then
*            the OTA's transfer
* 61-76 us   vout 1.25 V, gate vg_low to vg_high in 300 ns at 70 us: kick
* 77-97 us   vout 1.3 to 1.5 V at vg_high: OTA gain, pass output conductance
* 100 us     gate back to vg_low in 100 ns: kick clamp
* 105 us     40 mV triangles on the gate and on ldo_cc: capacitances
* 106-108 us en low: pull-down, then start-up with vout at 0 V
vgate gate 0 pwl(0 0 10u {vdd} 20u {vdd} 22u {vg_low} 70u {vg_low} 70.3u {vg_high} 100u {vg_high}
+ 100.1u {vg_low} 105u {vg_low} 105.1u {vg_low+0.04} 105.2u {vg_low} 105.3u {vg_low+0.04} 105.4u {vg_low})
vcc   cc_top 0 pwl(0 0 10u {vdd} 20u 1.0 105u 1.0 105.1u 1.04 105.2u 1.0 105.3u 1.04 105.4u 1.0)
vhold vout 0 pwl(0 0 14u 0 18u 1.4 25u 1.4 26u 0.6 34u 1.15 36u 1.15 60u 1.5 61u 1.25 76u 1.25 77u 1.3 97u 1.5
+ 98u 1.25 104u 1.25 104.5u 1.4 106.5u 1.4 106.6u 0)

.control
tran 10n 125u
wrdata ota_kick.txt v(gate) v(vout) v(vfb) i(vota) i(vpass) i(vsense) v(isense) v(xota.kick) i(vgatepin) i(vccpin) i(vdivider) i(vhold)
.endc

.end
