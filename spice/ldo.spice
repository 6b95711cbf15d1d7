* ==============================================================================
* ldo.spice  novrail_ldo top level
* ==============================================================================

* The loop closes here on vfb, so the loop bench can break it between the two.
.include ldo_amp.spice

.subckt ldo vin vss en vref vout
xamp     vin vss en vref vfb vout ldo_amp
xdivider vout vfb vss             ldo_divider
.ends ldo
