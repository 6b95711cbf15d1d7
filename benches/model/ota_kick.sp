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
ven   en0   0 pwl(0 0 10u {vdd} 128u {vdd} 128.001u 0 130u 0 130.001u {vdd})
ren   en0   en 1k

* ------------------------------------------------------------------------------
* Leaf cells, with ammeters on the pins that the fit reads
* ------------------------------------------------------------------------------

xenable  vin 0 en on onb gate vout       ldo_enable
xbias    vin 0 vin on onb vout gate vbn  ldo_bias
xota     vin 0 vbn vfb_ota vref ota_out isense ldo_ota
vota     ota_out gate 0
vgatepin gate gate_pass 0
xpass    vin 0 gate_pass pass_out pass_sense ldo_pass
vpass    pass_out vout 0
vsense   pass_sense isense 0
vdivider vout divider_top 0
xdivider divider_top vfb 0               ldo_divider

* The OTA sees the kit's fourteen divider units without the lead capacitor,
* so every plateau is flat; the drawn divider's own vfb gives BETA.
xstring1  vout      string1   0 sky130_fd_pr__res_xhigh_po_2p85 L=34.86
xstring2  string1   string2   0 sky130_fd_pr__res_xhigh_po_2p85 L=34.86
xstring3  string2   string3   0 sky130_fd_pr__res_xhigh_po_2p85 L=34.86
xstring4  string3   string4   0 sky130_fd_pr__res_xhigh_po_2p85 L=34.86
xstring5  string4   vfb_ota   0 sky130_fd_pr__res_xhigh_po_2p85 L=34.86
xstring6  vfb_ota   string5   0 sky130_fd_pr__res_xhigh_po_2p85 L=34.86
xstring7  string5   string6   0 sky130_fd_pr__res_xhigh_po_2p85 L=34.86
xstring8  string6   string7   0 sky130_fd_pr__res_xhigh_po_2p85 L=34.86
xstring9  string7   string8   0 sky130_fd_pr__res_xhigh_po_2p85 L=34.86
xstring10 string8   string9   0 sky130_fd_pr__res_xhigh_po_2p85 L=34.86
xstring11 string9   string10  0 sky130_fd_pr__res_xhigh_po_2p85 L=34.86
xstring12 string10  string11  0 sky130_fd_pr__res_xhigh_po_2p85 L=34.86
xstring13 string11  string12  0 sky130_fd_pr__res_xhigh_po_2p85 L=34.86
xstring14 string12  0         0 sky130_fd_pr__res_xhigh_po_2p85 L=34.86
vccpin   vout cc_bottom 0
xcc      cc_top cc_bottom                ldo_cc

* ------------------------------------------------------------------------------
* Gate and vout held, phase by phase
* ------------------------------------------------------------------------------

* 25-36 us    vout 0.6 to 1.15 V at vg_low: slew boost
* 36-75 us    13 plateaus of 3 us at vg_low, vfb - vref from -150 to +40 mV:
*             transfer, offset, mirror law; the 0 to +3 mV step at 60 us
*             gives the mirror node's capacitance
* 76-91 us    vout 1.25 V, gate vg_low to vg_high in 300 ns at 84 us: kick
* 91-109 us   5 plateaus at vg_high, vfb - vref from -2 to +6 mV, the first
*             6 us long: OTA gain
* 109-117 us  vout 1.3 to 1.5 V at vg_high: pass output conductance
* 119 us      gate back to vg_low in 100 ns at vout 1.25 V: kick clamp
* 123.5 us    vout at 1.4 V, 4 us for the lead capacitor to settle before
*             the divider is read
* 127 us      40 mV triangles on the gate and on ldo_cc: capacitances
* 128-130 us  en low: pull-down, then start-up with vout at 0 V
vgate gate 0 pwl(0 0 10u {vdd} 20u {vdd} 22u {vg_low} 84u {vg_low} 84.3u {vg_high} 119u {vg_high}
+ 119.1u {vg_low} 127u {vg_low} 127.1u {vg_low+0.04} 127.2u {vg_low} 127.3u {vg_low+0.04} 127.4u {vg_low}
+ 147u {vg_low})
vcc   cc_top 0 pwl(0 0 10u {vdd} 20u 1.0 127u 1.0 127.1u 1.04 127.2u 1.0 127.3u 1.04 127.4u 1.0)
vhold vout 0 pwl(0u 0 14u 0 18u 1.4 25u 1.4 26u 0.6 34u 1.15 36u 1.15 36.02u 1.16667
+ 39u 1.16667 39.02u 1.27556 42u 1.27556 42.02u 1.33778 45u 1.33778 45.02u 1.36889
+ 48u 1.36889 48.02u 1.38444 51u 1.38444 51.02u 1.39067 54u 1.39067 54.02u 1.39533
+ 57u 1.39533 57.02u 1.4 60u 1.4 60.02u 1.40467 63u 1.40467 63.02u 1.40933 66u 1.40933
+ 66.02u 1.41556 69u 1.41556 69.02u 1.43111 72u 1.43111 72.02u 1.46222 75u 1.46222
+ 76u 1.25 91u 1.25 91.02u 1.39689 97u 1.39689 97.02u 1.4 100u 1.4 100.02u 1.40311
+ 103u 1.40311 103.02u 1.40622 106u 1.40622 106.02u 1.40933 109u 1.40933 109.5u 1.3
+ 117u 1.5 117.5u 1.25 123u 1.25 123.5u 1.4 128.5u 1.4 128.6u 0 147u 0)

.control
tran 10n 147u
wrdata ota_kick.txt v(gate) v(vout) v(vfb_ota) i(vota) i(vpass) i(vsense) v(isense) v(xota.kick) i(vgatepin) i(vccpin) i(vdivider) i(vhold) v(xota.nd) v(vfb)
.endc

.end
