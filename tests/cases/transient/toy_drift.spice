* Test input for the release and supply-step benches: an ldo whose output
* still rises by 2 mV/us when the first event comes.
.subckt ldo vin vss en vref vout
bdrift n1 vss v = 1.38 + 2e3*time
rsource n1 vout 1k
.ends
