* Test input for the bias idle bench: ldo_bias replaced by two level-1 pmos
* branches named as the bench probes them and a resistor that draws a known
* excess from vin (1.8 V / 36 MOhm = 50 nA). The other cells hold vout at
* 1.4 V from vin, so the output counts as regulating.
.param excess_r=36meg vout_toy=1.4
.model ptoy pmos level=1 vto=-0.5 kp=50u
.subckt sky130_fd_pr__pfet_01v8 d g s b
msky130_fd_pr__pfet_01v8 d g s b ptoy w=4u l=8u
.ends
.subckt ldo_bias vin vss on onb vout vbn
xmp1    vbp vbp vin vin sky130_fd_pr__pfet_01v8
r1      vbp vss 1meg
xmp2    vbn vbp vin vin sky130_fd_pr__pfet_01v8
r2      vbn vss 500k
rexcess vin vss {excess_r}
.ends
.subckt ldo_enable vin vss en on onb gate vout
ron   on  vss 1meg
ronb  onb vss 1meg
.ends
.subckt ldo_ota vin vss vbn inp inn out isense
rout  out vss 1meg
rsns  isense vss 1meg
.ends
.subckt ldo_pass vin gate vout isense
vhold vout vin {vout_toy - 1.8}
.ends
.subckt ldo_cc top bot
rcc   top bot 1g
.ends
.subckt ldo_divider vout vfb vss
rtop  vout vfb 5k
rbot  vfb  vss 9k
.ends
