novrail_ldo model reference, output level in dropout
* ==============================================================================
* dropout.sp  operating point at 1.2 V supply and 50 uA
* ==============================================================================

.include ../../spice/ldo.spice

.param vdrop=1.2 idrop=50u

vin   vin   0 {vdrop}
vref0 vref0 0 0.9
rref  vref0 vref 10k
ven   en0   0 {vdrop}
ren   en0   en 1k

xdut vin 0 en vref vout ldo

cload vout 0 100p
iload vout 0 {idrop}

.control
op
let dropout_v = v(vout)
print dropout_v
.endc

.end
