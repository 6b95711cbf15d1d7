* Test input for the supply-step bench: an ldo that regulates at 1.41 V
* until the step down and then stays 100 mV higher.
.subckt ldo vin vss en vref vout
blatch n1 vss v = time < 100u ? 1.41 : 1.51
rsource n1 vout 1k
.ends
