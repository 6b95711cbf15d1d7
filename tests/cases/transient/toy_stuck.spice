* Test input for the glitch bench: an ldo whose output regulates at 1.4 V
* until 60 us and then stays at 0 V, as a reference that never restarts.
.subckt ldo vin vss en vref vout
bstuck n1 vss v = time < 60u ? 1.4 : 0
rsource n1 vout 10k
.ends
