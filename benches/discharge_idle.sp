novrail_ldo discharge idle bench
* ==============================================================================
* discharge_idle.sp  sink current with vout held 1% above target
* ==============================================================================

.include ../spice/ldo.spice

.param vdd=1.8 above=0.01

* ------------------------------------------------------------------------------
* Supplies, reference and enable
* ------------------------------------------------------------------------------

vin   vin   0 pwl(0 0 10u {vdd})
vref0 vref0 0 pwl(0 0 10u 0.9)
rref  vref0 vref 10k
ven   en0   0 pwl(0 0 10u {vdd})
ren   en0   en 1k

* ------------------------------------------------------------------------------
* ldo_amp's cells with vout forced and the discharge's output metered
* ------------------------------------------------------------------------------

* vout is held under the target until the reference is up, then ramps to its
* target times 1 + above, the highest level that the sink must ignore.
xenable    vin 0 en on onb gate vout             ldo_enable
xbias      vin 0 vin on onb vout gate vbn        ldo_bias
xota       vin 0 vbn vfb vref gate isense        ldo_ota
xpass      vin 0 gate vout isense                ldo_pass
xcc        gate vout                             ldo_cc
xdetect    vin 0 vbn vfb vref dsense             ldo_detect
xdischarge 0 onb vout_dis dsense              ldo_discharge
xdivider   vout vfb 0                            ldo_divider
vmeter     vout vout_dis 0
vforce     vout 0 pwl(0 0 10u 1.3 20u {(1 + above)*0.9*14/9})

.control
save i(vmeter)
tran 100n 150u
meas tran sink_avg avg i(vmeter) from=140u to=150u
let idle_na = sink_avg*1e9
print idle_na
.endc

.end
