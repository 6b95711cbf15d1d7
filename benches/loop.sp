novrail_ldo loop-gain bench
* ==============================================================================
* loop.sp  loop gain by Tian's probe on vfb
* ==============================================================================

.include ../spice/ldo.spice

.param vdd=1.8 iload=0

* ------------------------------------------------------------------------------
* Supplies, reference and enable
* ------------------------------------------------------------------------------

vin   vin   0 {vdd}
vref0 vref0 0 0.9
rref  vref0 vref 10k
ven   en0   0 {vdd}
ren   en0   en 1k

* ------------------------------------------------------------------------------
* Loop broken on vfb between ldo_amp and ldo_divider
* ------------------------------------------------------------------------------

xamp     vin 0 en vref vfb_amp vout ldo_amp
xdivider vout vfb_div 0 ldo_divider

vprobe vfb_amp vfb_div dc 0 ac 1
iprobe 0 vfb_div dc 0 ac 0

cload vout 0 100p
iload vout 0 {iload}

* The AC runs need an operating point. These guesses steer it to the regulating
* solution, and the op is checked below before any figure is printed.
.nodeset v(vout)=1.4 v(vfb_amp)=0.9 v(vfb_div)=0.9 v(xamp.gate)=1.0 v(xamp.vbn)=0.6

.control
op

* voltage injection, then current injection
ac dec 40 10 100meg
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 10 100meg

* Tian: T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -ac1.v(vfb_div)/ac1.v(vfb_amp)
let ti = -(1 + ac2.i(vprobe))/ac2.i(vprobe)
let loop_gain = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop_gain)
let loop_deg = 180/pi*cph(loop_gain)

meas ac f_unity when loop_db=0 fall=1
meas ac phase_unity find loop_deg when loop_db=0 fall=1
meas ac dc_gain_db find loop_db at=10
meas ac dc_phase find loop_deg at=10
meas ac f_180 when loop_deg=-180 fall=1
meas ac gain_180 find loop_db when loop_deg=-180 fall=1

* res_xhigh_po can give a false op that still lands vout near 1.4 V, with
* the reference collapsed, so vbn is checked too.
let vout_op = op1.v(vout)
let gate_op = op1.v(xamp.gate)
let vbn_op = op1.v(xamp.vbn)
* Figures only for a regulating op with negative feedback at low frequency
if vout_op > 1.3 and vout_op < 1.5 and vbn_op > 0.3 and vbn_op < 1.2 and abs(dc_phase) < 90
  let pm_deg = phase_unity + 180
  let ugf_khz = f_unity/1e3
  let gm_db = -gain_180
  print vout_op gate_op vbn_op pm_deg ugf_khz gm_db
else
  echo "Error: the operating point does not regulate, or the feedback is positive"
  print vout_op vbn_op
end
.endc

.end
