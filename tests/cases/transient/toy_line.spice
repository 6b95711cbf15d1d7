* Test input for the supply-step bench: ldo replaced by 1.4 V plus 0.4 times
* the supply above 1.7 V, behind 1 kOhm, so a slow 0.2 V step moves the
* output by 80 mV each way.
.subckt ldo vin vss en vref vout
bfollow n1 vss v = 1.41 + 0.4*(v(vin) - 1.7)
rsource n1 vout 1k
.ends
