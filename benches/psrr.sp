novrail_ldo supply-rejection bench
* ==============================================================================
* psrr.sp  supply rejection at 1 kHz with 10 uA load
* ==============================================================================

.include ../spice/ldo.spice

.param vdd=1.8 iload=10u

* ------------------------------------------------------------------------------
* Supplies, reference and enable
* ------------------------------------------------------------------------------

vin   vin   0 dc {vdd} ac 1
vref0 vref0 0 0.9
rref  vref0 vref 10k
ven   en0   0 {vdd}
ren   en0   en 1k

xdut vin 0 en vref vout ldo

cload vout 0 100p
iload vout 0 {iload}

* The AC run needs an operating point. These guesses steer it to the
* regulating solution, and the op is checked before the figure is printed.
.nodeset v(vout)=1.4 v(xdut.vfb)=0.9 v(xdut.xamp.gate)=1.0 v(xdut.xamp.vbn)=0.6

.control
op
ac dec 20 100 100k
let rejection_db = -db(v(vout))
meas ac rejection_1k find rejection_db at=1k
* res_xhigh_po can give a false op that still lands vout near 1.4 V, with
* the reference collapsed, so vbn is checked too.
let vout_op = op1.v(vout)
let vbn_op = op1.v(xdut.xamp.vbn)
if vout_op > 1.3 and vout_op < 1.5 and vbn_op > 0.3 and vbn_op < 1.2
  let psrr_db = rejection_1k
  print vout_op vbn_op psrr_db
else
  echo "Error: the operating point does not regulate"
  print vout_op vbn_op
end
.endc

.end
