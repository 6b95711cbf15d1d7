* Test input for the start-up bench: ldo replaced by 1.4 V times en/1.8
* behind 10 kOhm, so with the bench's 100 pF the output follows en with a
* 1 us time constant. Run at vdd = 1.8 V only.
.subckt ldo vin vss en vref vout
eenable n1 vss en vss 0.7777778
rsource n1 vout 10k
.ends
