* Test input for the loop bench: ldo_amp and ldo_divider replaced by ideal
* stages with a known loop gain, 1000 x beta with poles at 100 Hz, 100 kHz
* and 1 MHz. The 1 MOhm input resistor gives the probe a finite input current.
* vbn, which the bench checks, is held at vbn_toy.
.param vbn_toy=0.6
.subckt ldo_amp vin vss en vref vfb vout
rin  vfb  vss  1meg
g1   vss  gate vref vfb 1m
r1   gate vss  1meg
c1   gate vss  1.591549n
e2   n2   vss  gate vss 1
r2   n2   n3   1k
c2   n3   vss  1.591549n
e3   n4   vss  n3 vss 1
r3   n4   n5   1k
c3   n5   vss  159.1549p
e4   vout vss  n5 vss 1
vbias vbn vss  {vbn_toy}
.ends
.subckt ldo_divider vout vfb vss
rtop vout vfb 5k
rbot vfb  vss 9k
.ends
