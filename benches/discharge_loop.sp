novrail_ldo discharge-loop bench
* ==============================================================================
* discharge_loop.sp  loop gain of the output sink by Tian's probe on dsense
* ==============================================================================

.include ../spice/ldo.spice

.param vdd=1.8 ipush=10u

* ------------------------------------------------------------------------------
* Supplies, reference and enable
* ------------------------------------------------------------------------------

vin   vin   0 {vdd}
vref0 vref0 0 0.9
rref  vref0 vref 10k
ven   en0   0 {vdd}
ren   en0   en 1k

* ------------------------------------------------------------------------------
* ldo_amp's cells, with dsense broken between ldo_detect and ldo_discharge
* ------------------------------------------------------------------------------

* The main loop stays closed on vfb. dup stays closed too, because with the
* pass device cut off the gate pull-up has no loop gain.
xenable    vin 0 en on onb gate vout              ldo_enable
xbias      vin 0 vin on onb vout gate vbn         ldo_bias
xota       vin 0 vbn vfb vref gate isense         ldo_ota
xpass      vin 0 gate vout isense                 ldo_pass
xcc        gate vout                              ldo_cc
xdetect    vin 0 vbn vfb vref dsense_det          ldo_detect
xdischarge 0 onb vout dsense_dis                  ldo_discharge
vdiv       vout vout_div 0
xdivider   vout_div vfb 0                         ldo_divider

vprobe dsense_dis dsense_det dc 0 ac 1
iprobe 0 dsense_det dc 0 ac 0

* The push is set below to the divider's own current plus ipush, so the pass
* device is cut off and the sink carries ipush.
cload vout 0 100p
ipush 0 vout {ipush + 5u}
vipush ipush_value 0 {ipush}

.nodeset v(vout)=1.45 v(vfb)=0.93 v(gate)={vdd} v(vbn)=0.6 v(dsense_det)=0.6 v(dsense_dis)=0.6

.control
op
let idiv = i(vdiv)
let push = idiv + v(ipush_value)
alter ipush dc = $&push
op
set second_op = $curplot

* voltage injection, then current injection
ac dec 40 1 100meg
set voltage_run = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1 100meg
set current_run = $curplot

* Tian: T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -{$voltage_run}.v(dsense_det)/{$voltage_run}.v(dsense_dis)
let ti = -(1 + {$current_run}.i(vprobe))/{$current_run}.i(vprobe)
let loop_gain = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop_gain)
let loop_deg = 180/pi*ph(loop_gain)

* The operating point must hold vout above regulation with the pass gate
* within 0.2 V of vin.
let vout_op = {$second_op}.v(vout)
let gate_op = {$second_op}.v(gate)
let vin_op = {$second_op}.v(vin)
meas ac dc_gain_db find loop_db at=1
if vout_op < 1.4 or vout_op > 1.6 or gate_op < vin_op - 0.2 or dc_gain_db < 0
  echo "Error: the sink does not hold vout with the pass device cut off"
  print vout_op gate_op dc_gain_db
else
  meas ac f_unity when loop_db=0 fall=last
  meas ac phase_unity find loop_deg when loop_db=0 fall=last
  let pm_deg = 180 - abs(phase_unity)
  print vout_op dc_gain_db pm_deg
end
.endc

.end
