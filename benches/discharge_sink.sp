novrail_ldo discharge sink bench
* ==============================================================================
* discharge_sink.sp  sink current of ldo_discharge with dsense driven
* ==============================================================================


* ------------------------------------------------------------------------------
* Supply and pins
* ------------------------------------------------------------------------------

* dsense at 0.9 V is half the detector's swing, and onb is low as with en high.
vds    dsense 0 0.9
vonb   onb  0 0
vout   vout 0 1.5
xdut   0 onb vout dsense ldo_discharge

.control
op
let sink_ua = -i(vout)*1e6
print sink_ua
.endc

.end
