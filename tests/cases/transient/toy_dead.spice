* Test input for the step bench: an ldo whose output never leaves 0 V.
.subckt ldo vin vss en vref vout
rdead vout vss 1
.ends
