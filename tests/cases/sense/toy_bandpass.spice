* Test input for the replica-loop bench: the six cells replaced by ideal
* stages whose loop through isense is a band-pass of known gain. A buffer
* reads isense, a high-pass at 1 kHz and a transconductance into a low-pass at
* 1 MHz give a mid-band gain of gm x 200 kOhm, and the return drives isense
* through 10 kOhm into the buffer's 1 MOhm. vout is held at 1.4 V so that the
* operating-point check passes, and the main loop is left open.
.param gm_toy=1u
.subckt ldo_ota vin vss vbn inp inn out isense
rin   isense vss   1meg
ein   buffer vss   isense vss 1
chigh buffer high  159.1549p
rhigh high   vss   1meg
g1    out    vss   high vss {gm_toy}
rout  out    vss   200k
cout  out    vss   795.7747f
.ends
.subckt ldo_pass vin vss gate vout isense
e1    drive  vin   gate vin 1
rdrv  drive  isense 10k
vhold vout   vin   {vout_toy - 1.8}
.ends
.param vout_toy=1.4
.subckt ldo_enable vin vss en on onb gate vout
ron   on  vss 1meg
ronb  onb vss 1meg
.ends
.subckt ldo_bias vin vss vaux on onb vout gate vbn
vbn   vbn vss 0.6
.ends
.subckt ldo_cc top bot
rcc   top bot 1g
.ends
.subckt ldo_divider vout vfb vss
rtop  vout vfb 5k
rbot  vfb  vss 9k
.ends
