* Test input for the step bench: ldo replaced by a 1.4 V source behind
* 1 kOhm, so with the bench's 100 pF the output is a 100 ns RC filter of the
* load current.
.subckt ldo vin vss en vref vout
vsource n1 vss 1.4
rsource n1 vout 1k
.ends
