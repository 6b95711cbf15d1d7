* ==============================================================================
* ldo_amp.spice  error amplifier, bias, enable and pass stage
* ==============================================================================

* isense carries the replica current of ldo_pass into the kick of ldo_ota.
* The start-up, boost and gate hold of ldo_bias draw from its vaux pin, which
* is joined to vin here. dsense carries the overshoot detector's output to
* the discharge, so the discharge loop bench can cut it.
.subckt ldo_amp vin vss en vref vfb vout
xenable    vin vss en on onb gate vout           ldo_enable
xbias      vin vss vin on onb vout gate vbn      ldo_bias
xota       vin vss vbn vfb vref gate isense      ldo_ota
xpass      vin vss gate vout isense              ldo_pass
xcc        gate vout                             ldo_cc
xdetect    vin vss vbn vfb vref dsense           ldo_detect
xdischarge vss onb vout dsense                    ldo_discharge
.ends ldo_amp
