* Test input for the noise bench: an ideal amplifier closes the loop over a
* divider of 14 units, 5 over 9, named as in the extraction.

* res_xhigh_po's structure as the kit builds it, heads of 50 Ohm around a
* 25 kOhm body that makes no noise
.subckt toy_unit r0 r1
x0 r0 r1 toy_resistor
.ends

.subckt toy_resistor r0 r1
rend1 r0 t1 50
bbody t1 t2 i=v(t1,t2)/25e3
rend2 t2 r1 50
.ends

* Ideal amplifier, with vbn and gate held for the bench's checks
.subckt ldo_amp vin vss en vref vfb vout
eamp  vout vss vref vfb 1e6
vbias vbn  vss 0.6
vgate gate vss 1.0
xbias vin vss toy_bias
.ends

* The bias string hangs from a current source, so it reaches no output.
.subckt toy_bias vin vss
ibias vin  net1  4u
x13   net1 bias1 toy_unit
x3    bias1 bias2 toy_unit
x30   bias2 bias3 toy_unit
x14   bias3 vss  toy_unit
.ends

.subckt ldo vin vss en vref vout
xamp     vin vss en vref vfb vout ldo_amp
xdivider vout vfb vss ldo_divider
.ends

.subckt ldo_divider vout vfb vss
x11  vout    top1    toy_unit
x23  top1    top2    toy_unit
x5   top2    top3    toy_unit
x24  top3    top4    toy_unit
x21  top4    vfb     toy_unit
x25  vfb     bottom1 toy_unit
x17  bottom1 bottom2 toy_unit
x10  bottom2 bottom3 toy_unit
x3   bottom3 bottom4 toy_unit
x9   bottom4 bottom5 toy_unit
x6   bottom5 bottom6 toy_unit
x26  bottom6 bottom7 toy_unit
x22  bottom7 bottom8 toy_unit
x14  bottom8 vss     toy_unit
.ends
