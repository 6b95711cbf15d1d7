* Test input for the loop bench: the toy loop of toy_loop.spice with the
* amplifier inputs swapped, so the loop has positive feedback and the
* operating point cannot regulate.
.subckt ldo_amp vin vss en vref vfb vout
rin  vfb  vss  1meg
g1   vss  gate vfb vref 1m
r1   gate vss  1meg
c1   gate vss  1.591549n
e2   n2   vss  gate vss 1
r2   n2   n3   1k
c2   n3   vss  1.591549n
e3   n4   vss  n3 vss 1
r3   n4   n5   1k
c3   n5   vss  159.1549p
e4   vout vss  n5 vss 1
vbias vbn vss  0.6
.ends
.subckt ldo_divider vout vfb vss
rtop vout vfb 5k
rbot vfb  vss 9k
.ends
