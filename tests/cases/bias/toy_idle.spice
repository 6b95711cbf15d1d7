* Test input for the bias idle bench: ldo_bias replaced by a resistor that
* draws a known current from vaux (1.8 V / 36 MOhm = 50 nA) and a larger one
* from vin, which the bench must not count. The other cells hold vout at
* 1.4 V from vin, so the output counts as regulating.
.param aux_r=36meg branch_r=1meg vout_toy=1.4
.subckt ldo_bias vin vss vaux on onb vout gate vbn
rbranch vin  vss {branch_r}
raux    vaux vss {aux_r}
.ends
.subckt ldo_enable vin vss en on onb gate vout
ron   on  vss 1meg
ronb  onb vss 1meg
.ends
.subckt ldo_ota vin vss vbn inp inn out isense
rout  out vss 1meg
rsns  isense vss 1meg
.ends
.subckt ldo_pass vin vss gate vout isense
vhold vout vin {vout_toy - 1.8}
.ends
.subckt ldo_cc top bot
rcc   top bot 1g
.ends
.subckt ldo_divider vout vfb vss
rtop  vout vfb 5k
rbot  vfb  vss 9k
.ends
