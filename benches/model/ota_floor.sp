novrail_ldo model fit, OTA output floor
* ==============================================================================
* ota_floor.sp  OTA output current with the gate swept to its floor
* ==============================================================================

* The model bench includes the kit's header and the cells ahead of this text.
* vout is held below regulation at two levels, so the pair steers the tail
* to the output.
.param vdd=1.2 vhold=1.14

vin   vin   0 {vdd}
vref0 vref0 0 0.9
rref  vref0 vref 10k
ven   en0   0 {vdd}
ren   en0   en 1k

xenable  vin 0 en on onb gate vout       ldo_enable
xbias    vin 0 vin on onb vout gate vbn  ldo_bias
xota     vin 0 vbn vfb vref ota_out isense ldo_ota
vota     ota_out gate 0
xpass    vin 0 gate vout isense          ldo_pass
xdivider vout vfb 0                      ldo_divider

vgate gate 0 0.3
vhold vout 0 {vhold}

.control
dc vgate 0.1 0.8 0.005
wrdata ota_floor.txt i(vota) v(vfb) v(xota.kick)
alter vhold dc = 1.04
dc vgate 0.05 0.4 0.002
wrdata ota_floor_low.txt i(vota) v(vfb) v(xota.kick)
.endc

.end
