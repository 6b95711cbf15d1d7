* ==============================================================================
* ldo_amp.spice  error amplifier, bias, enable and pass stage
* ==============================================================================

.subckt ldo_amp vin vss en vref vfb vout
xenable vin vss en on onb gate vout ldo_enable
xbias   vin vss on onb vout vbn     ldo_bias
xota    vin vss vbn vfb vref gate   ldo_ota
xpass   vin gate vout               ldo_pass
xcc     gate vout                   ldo_cc
.ends ldo_amp
