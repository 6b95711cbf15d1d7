novrail_ldo discharge sink bench
* ==============================================================================
* discharge_sink.sp  sink current of ldo_discharge with dsense driven
* ==============================================================================

.param vdd=1.8

* ------------------------------------------------------------------------------
* Supply and pins
* ------------------------------------------------------------------------------

* dsense at 0.9 V is a little over half its swing; dup, onb and vbn are idle.
vin    vin  0 {vdd}
vds    dsense 0 0.9
vdup   dup  0 0
vonb   onb  0 0
vbn    vbn  0 0.6
vgate  gate 0 {vdd}
vout   vout 0 1.5
xdut   vin 0 vbn onb vout gate dsense dup ldo_discharge

.control
op
let sink_ua = -i(vout)*1e6
print sink_ua
.endc

.end
