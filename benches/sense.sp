novrail_ldo replica-loop bench
* ==============================================================================
* sense.sp  loop gain of the replica kick by Tian's probe on isense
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
* ldo_amp's five cells, with isense broken between ldo_pass and ldo_ota
* ------------------------------------------------------------------------------

* The main loop stays closed on vfb, so this is the second loop as it runs.
xenable  vin 0 en on onb gate vout         ldo_enable
xbias    vin 0 vin on onb vout gate vbn    ldo_bias
xota     vin 0 vbn vfb vref gate isense_ota ldo_ota
xpass    vin 0 gate vout isense_pass        ldo_pass
xcc      gate vout                         ldo_cc
xdivider vout vfb 0                        ldo_divider

vprobe isense_ota isense_pass dc 0 ac 1
iprobe 0 isense_pass dc 0 ac 0

cload vout 0 100p
iload vout 0 {iload}

* The AC runs need an operating point. These guesses steer it to the regulating
* solution, and the op is checked below before any figure is printed.
.nodeset v(vout)=1.4 v(vfb)=0.9 v(gate)=1.0 v(vbn)=0.6

.control
op

* voltage injection, then current injection
ac dec 40 1 100meg
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1 100meg

* Tian: T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -ac1.v(isense_pass)/ac1.v(isense_ota)
let ti = -(1 + ac2.i(vprobe))/ac2.i(vprobe)
let loop_gain = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop_gain)
let loop_deg = 180/pi*ph(loop_gain)

meas ac sense_peak_db max loop_db

* A loop that stays under unity gain at every frequency is stable whatever
* its phase, and then has no unity-gain crossing to measure.
* res_xhigh_po can give a false op that still lands vout near 1.4 V, with
* the reference collapsed, so vbn is checked too.
let vout_op = op1.v(vout)
let vbn_op = op1.v(vbn)
if vout_op > 1.3 and vout_op < 1.5 and vbn_op > 0.3 and vbn_op < 1.2
  let peak_db = sense_peak_db
  let margin_db = -sense_peak_db
  print vout_op vbn_op peak_db margin_db
  if peak_db > 0
    meas ac sense_f_unity when loop_db=0 fall=last
    meas ac sense_phase_unity find loop_deg when loop_db=0 fall=last
    let pm_deg = 180 - abs(sense_phase_unity)
    print pm_deg
  end
else
  echo "Error: the operating point does not regulate"
  print vout_op vbn_op
end
.endc

.end
