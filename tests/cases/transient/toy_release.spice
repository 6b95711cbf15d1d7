* Test input for the release bench: ldo replaced by a 1.5 V source behind
* 1 kOhm, so with the bench's 100 pF the output sits at 1.4 V under 100 uA
* and is a 100 ns RC filter of the load current.
.subckt ldo vin vss en vref vout
vsource n1 vss 1.5
rsource n1 vout 1k
.ends
