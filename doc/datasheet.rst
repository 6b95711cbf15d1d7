=====================
novrail_ldo datasheet
=====================

1 Description
=============

novrail_ldo is a capless low-dropout regulator in SKY130 for the always-on
retention domain of an edge-AI processor. It delivers 1.4 V from a 1.7 to
1.9 V supply at 0 to 100 uA, with the domain's 100 pF of decoupling as its
only output capacitor, and draws 6.32 uA at no load.

A five-transistor OTA with an nfet_01v8_lvt pair compares the divided output
with an external 0.9 V reference and drives the gate of a pfet_01v8 pass
device. A cap_mim_m3_1 Miller capacitor from the pass gate to vout makes the
gate node dominant, so the output pole moves up with the load and the phase
margin grows from no load to full load. A replica of three of the pass
device's fingers senses its current, and while the pass gate falls a
capacitor kicks the OTA tail with it, so a load step is answered within a few
hundred nanoseconds. At DC the kick capacitor blocks, and the loop is the
plain OTA at every load. A beta-multiplier reference with a slew boost
biases the OTA. Its start-up senses the reference itself, so it fires
whenever en is high and the reference is off, and until the reference runs a
hold device keeps the pass gate at the supply. The enable input powers the
regulator down and pulls vout to ground. A lead capacitor across the upper
part of the divider lets vfb lead vout at the crossover, which removes the
overshoot at the end of the start-up slew. A small comparator of its own
watches vfb against vref and, once vout stands about 2% high, turns on an
nfet that sinks current from vout.

The transistors are sized by a knowledge-based gm/ID flow in Tcl that ships
with the IP. All eight leaf cells are drawn in Magic and signed off one by
one, and they are assembled by hand as one macro of 291.82 by 187.07 um with
its LEF abstract (section 6.2).

2 Pins
======

The pins of the top cell ldo are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 12 18 60

   * - Pin
     - Direction
     - Level
     - Function
   * - vin
     - supply
     - 1.7 to 1.9 V
     - Input supply.
   * - vss
     - ground
     - 0 V
     - Ground and substrate.
   * - en
     - input
     - CMOS at vin
     - High enables the regulator. Low powers it down, holds the pass gate
       at vin and pulls vout to ground.
   * - vref
     - input
     - 0.9 V
     - Reference. It draws no DC current and may come through 10 kOhm.
   * - vout
     - output
     - 1.4 V
     - Regulated output, 0 to 100 uA, 100 pF of decoupling outside.

3 Operating conditions
======================

Every figure of this datasheet holds under the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply vin
     - 1.7 V
     - 1.8 V
     - 1.9 V
   * - Junction temperature
     - 0 C
     - 27 C
     - 85 C
   * - Load current
     - 0
     -
     - 100 uA
   * - Output capacitance (domain decoupling)
     - 100 pF
     - 100 pF
     - 100 pF
   * - Reference, behind 10 kOhm
     -
     - 0.9 V
     -
   * - Load step edge
     - 100 ns
     -
     -

The figures hold with 100 pF on vout, the only value simulated. More
capacitance lowers the phase margin at light load.

4 Electrical characteristics
============================

4.1 Basis of the figures
------------------------

Each figure below comes from one ``make check`` run of 2026-12-25 on a clean
clone at revision dd973d0 with an empty HOME, in which ``signoff run`` ran
every configuration whole. A later clean-clone ``make check`` run, at
06a7e65 after ldo_detect's pair was redrawn as a common centroid, exited 0
in 1853.6 CPU s with the same verdicts. Its figures differ from those below
by at most 0.5 mV on the output rows (1.3909 and 1.4096 V for the 3-sigma
rows, 1.6913 V for the brown-out), 0.1 us on the start-up (41.1 us), 0.2 deg on the discharge loop
(63.7 deg) and 0.034 nA on the sink's idle current (0.037 nA). Every other
row reads the same to the digits given.

A figure is marked by what was simulated:

- extracted: the eight cells from their extracted layouts (capacitance only),
  joined by the hand-written levels ldo_amp and ldo, or one drawn cell alone.
  signoff's own table marks these rows 'extracted'. The routes between the
  cells are not in these rows.
- extracted macro: the assembled macro extracted whole, routes included
  (section 6.2).
- model: the SystemVerilog model of section 8, fitted at the corner.

Each row holds at the corners of section 5. The figure given is the worst over
those corners and the row's conditions, and "where" names the corner and
condition at which it was found.

4.2 Specification rows
----------------------

The table gives every binding row of the specification.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 24 20

   * - Parameter
     - Limit
     - Worst
     - Where
     - Basis
   * - Output after start-up, tt
     - 1.358 to 1.442 V
     - 1.4021 V
     - tt
     - extracted
   * - Output after start-up, 0 and 100 uA, en with the supply or 30 us late
     - 1.358 to 1.442 V
     - 1.3995 to 1.4026 V
     - 1.4026 V at ff_hot_1v7, no load
     - extracted
   * - Lowest output over 0, 10 and 100 uA, mean - 3 sigma of 30 mismatch
       samples, 1.7 and 1.9 V
     - at least 1.358 V
     - 1.3911 V
     - ss_cold, 1.7 V
     - extracted
   * - Highest output over load, mean + 3 sigma of 30 samples
     - at most 1.442 V
     - 1.4101 V
     - ff_hot_1v7, 1.7 V
     - extracted
   * - Quiescent current, no load, 1.8 V, 27 C
     - at most 10 uA
     - 6.32 uA
     - tt
     - extracted
   * - Phase margin at 0, 10 and 100 uA
     - at least 45 deg
     - 58.7 deg
     - ff_hot, no load
     - extracted
   * - Undershoot, 1 to 100 uA in 100 ns
     - at most 200 mV
     - 173.4 mV
     - ff_hot_1v7
     - extracted
   * - Settling to 1% after the step
     - at most 20 us
     - 4.34 us
     - ff_hot_1v7
     - extracted
   * - Time to 1% after enable, 10 us supply ramp, 0 and 100 uA, en with the
       supply or 30 us late
     - at most 50 us
     - 41.0 us
     - ss_cold, no load, en with the supply
     - extracted
   * - Reference current 20 us after enable, supply steady
     - at least 0.05 uA
     - 1.60 uA
     - ss_cold
     - extracted
   * - Supply rejection at 1 kHz, 10 uA
     - at least 30 dB
     - 34.3 dB
     - ss_cold
     - extracted
   * - Model undershoot against the extracted cells
     - at most 20%
     - 1.51%
     - tt (154.72 mV against 152.42 mV)
     - model against extracted

Every specification row passes. The two stretch rows gate nothing and are
both missed. The quiescent current is 6.32 uA at tt against 6 uA, because
the replica draws 0.34 uA at no load and the overshoot detector 0.14 uA, and
the undershoot is 173.4 mV at ff_hot_1v7 against 150 mV. The gate hold of
section 7 adds the reference's start and the gate's fall from vin to the
start-up with en rising with the supply, so the worst start-up is 41.0 us
(ss_cold, en with the supply) against 50 us (design note 29).

4.3 Rows of the project
-----------------------

The project adds rows of its own, run in the same configuration. The load
release, the supply step and the brown-out miss their limits, so signoff's
verdict on the regulator is SIGNOFF OPEN, not signed off; the rows stand in
section 10.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 24 20

   * - Parameter
     - Limit
     - Worst
     - Where
     - Basis
   * - Reference current 20 us after enable, 30 mismatch samples
     - at least 0.05 uA
     - 1.55 uA
     - ss_cold, sample 19
     - extracted
   * - Undershoot for a second step, 20 us after a step down
     - at most 200 mV
     - 173.5 mV
     - ff_hot_1v7
     - extracted
   * - Settling after the second step
     - at most 20 us
     - 4.34 us
     - ff_hot_1v7
     - extracted
   * - Gain margin of the replica loop at every frequency, 0, 10 and 100 uA
     - at least 10 dB
     - 21.2 dB
     - ff_hot, 10 uA
     - extracted
   * - Current from vaux (start-up stack, slew boost, gate hold) in
       regulation, no load
     - -0.01 to 0.1 uA
     - 0.0045 to 0.037 uA
     - 0.037 uA at ff_hot
     - extracted
   * - Back within 1% of the final output after a low pulse of 10, 20 or
       50 ns on en, no load
     - at most 50 us
     - 28.0 us
     - ss_cold, 50 ns
     - extracted
   * - Output peak after enable, no load, 10 us supply ramp with en rising
       with the supply and 30 us late, and 1 us ramp with en rising with
       the supply
     - at most 1.442 V
     - 1.4327 V
     - tt, 1 us ramp, en 30 us late (1.4112 V at best)
     - extracted
   * - Output rise for a 100 to 1 uA release with 100 ns edges
     - at most 100 mV
     - 161.3 mV, missed
     - ff_hot_1v7 (139.3 mV at best)
     - extracted
   * - Back within 1% after the release
     - at most 20 us
     - 8.68 us
     - ss_cold
     - extracted
   * - Output rise for vin stepping 1.7 to 1.9 V in 1 us, 10 and 100 uA
     - at most 100 mV
     - 164.0 mV, missed
     - ss_cold, 100 uA (128.6 mV at best)
     - extracted
   * - Highest output after vin dips to 1.2 V for 20 us or to 0 V for
       2 us, edges 1 us, en with vin, 0 and 100 uA
     - at most 1.5 V
     - 1.6912 V, missed
     - ff_hot_1v7, 1.2 V dip, no load (7 of 16 cases miss)
     - extracted
   * - Back within 1% of the final level after the dip, from the start of
       the supply's return
     - at most 50 us
     - 19.5 us
     - ff_hot_1v7, 0 V dip, 100 uA
     - extracted
   * - Phase margin of the discharge loop (Tian's probe on dsense), sink at
       2, 10 and 50 uA
     - at least 45 deg
     - 63.5 deg
     - ff_hot, 2 uA
     - extracted
   * - Sink current with vout held 1% above its target
     - at most 10 nA
     - 0.071 nA
     - ff_hot_1v7
     - extracted
   * - Model output level against the transistors, 0 and 100 uA at 1.7 and
       1.9 V
     - at most 1 mV
     - 0.25 mV
     - tt
     - model against extracted
   * - Model 1% settling time after the load step against the transistors
     - at most 25%
     - 18.0%
     - tt (2.72 against 3.32 us)
     - model against extracted
   * - Model output level in dropout, 1.2 V and 50 uA, against the
       transistors
     - at most 10 mV
     - 3.40 mV
     - tt
     - model against extracted

5 Corners and crossings
=======================

Every row runs at the four corners below, where no row names fewer. The
mismatch rows run 30 fixed-seed samples at each corner and at both supplies.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 24 24

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
     - Bounds
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
     - typical figures, quiescent current, model
   * - ss_cold
     - ss
     - 1.7 V
     - 0 C
     - high
     - slowest loop, start-up, PSRR, accuracy
   * - ff_hot
     - ff
     - 1.9 V
     - 85 C
     - low
     - fastest loop, phase margin
   * - ff_hot_1v7
     - ff
     - 1.7 V
     - 85 C
     - high
     - undershoot, lowest divider current

The shortest bench of each block also ran once at the 26 crossings that the
ranges allow outside these corners (ss, tt and ff at 0 C and 85 C, each at
1.7 V and 1.9 V with the passives high and low, and tt with the passives
alone moved), with all eight cells from their extracted layouts. All 234
figures were met, from ``make crossings`` on 2026-12-25 at revision f7fbc5c
(novrail_ldo corner crossings). The worst are an undershoot of 176.6 mV at
ss, 85 C, 1.7 V with the passives high, a phase margin of 58.7 deg at ff,
85 C, 1.9 V with the passives low, and a PSRR of 34.3 dB and a start-up of
34.5 us at ss, 0 C, 1.7 V with the passives high.
The start-up peak, enable glitch, idle current and mismatch rows are not
among the crossing benches.

6 Layout
========

6.1 Drawn cells
---------------

Each of the eight cells has a configuration of its own, with DRC, LVS,
extraction and one row on the cell alone at tt, ss_cold and ff_hot, from the
same ``make check`` run. All eight were signed off (SIGNOFF PASS). The five
cells from ldo_enable to ldo_cc did not change after the run at f319a25,
whose figures they keep.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 12 28 14 12

   * - Cell
     - DRC
     - LVS
     - Area
     - Row
     - Limit
     - Worst
   * - ldo_enable
     - 0 errors
     - match
     - 370 um2
     - Output pull-down's on-resistance
     - at most 2.1 kOhm
     - 1.25 kOhm, ff_hot
   * - ldo_bias
     - 0 errors
     - match
     - 5756 um2
     - Reference current against the sizing report's figure at the corner
     - 0.85 to 1.15
     - 1.065, ff_hot
   * - ldo_ota
     - 0 errors
     - match
     - 7379 um2
     - OTA gain on the pass gate, open loop
     - at least 40 dB
     - 41.4 dB, ss_cold
   * - ldo_pass
     - 0 errors
     - match
     - 434 um2
     - Pass current at dropout, vout 1.4 V, gate at 0.5 V
     - at least 104 uA
     - 519 uA, ss_cold
   * - ldo_cc
     - 0 errors
     - match
     - 5351 um2
     - Miller capacitance
     - 6.76 to 9.40 pF
     - 9.19 pF, ss_cold (7.21 pF at ff_hot)
   * - ldo_divider
     - 0 errors
     - match
     - 6381 um2
     - Feedback ratio vfb/vout
     - 0.6410 to 0.6447
     - 0.64294
   * - ldo_detect
     - 0 errors
     - match
     - 1598 um2
     - Input above vref at which dsense crosses half the supply
     - 9 to 40 mV
     - 25.3 to 34.4 mV, 34.4 mV at ff_hot
   * - ldo_discharge
     - 0 errors
     - match
     - 2639 um2
     - Sink current at vout 1.5 V with dsense at 0.9 V
     - at least 50 uA
     - 67.4 uA, ss_cold

The wiring capacitance that extraction finds inside each cell is 29.6 fF in
ldo_enable, 325.8 fF in ldo_bias, 494.9 fF in ldo_ota, 94.0 fF in ldo_pass,
148.6 fF in ldo_cc, 212.5 fF in ldo_divider, 123.9 fF in ldo_detect and
63.4 fF in ldo_discharge. ldo_detect's figures come from its own
configuration after its pair was redrawn as a common centroid, the others'
from the run at dd973d0.

The input pair of ldo_ota is a common centroid (ABBA over BAAB) with
dummies, the mirror is interdigitated, the replica sits in the middle of the
pass array, and the divider interleaves its 5 upper and 9 lower units with a
dummy at each end, under a 4 by 3 array of the lead capacitor's MIM units
with their bottom plates on vout. ldo_detect holds its pair in one row of
1 um fingers as a common centroid (dummy, B, B, A, A, B, B, dummy), its pfet
loads and copies in one row and its nfet mirrors in another, each device in
its own ring, so the mirrors are not interdigitated; ldo_discharge holds the sink, the enable
switch and three MIM units in one generator array. In ldo_bias the K = 4 device's units and the unit device
sit in one row (D B B A B B D) with dummies at both ends, the two pfet mirror
devices side by side and the four bias resistor units in one row with
dummies; the start-up stack, the boost and the gate hold sit apart from the
matched devices. ldo_enable holds the buffer, the output pull-down and the
gate pull-up, none of them matched. Every MIM unit, in ldo_cc and the two
kick units of ldo_ota, is drawn with 5% contact coverage, so no metal4 lies
over a top plate beyond its contact strip, and the MIM array of ldo_cc keeps
its bottom plates on vout. ldo_pass sits in a p-tap ring on vss.

.. figure:: plots/layout.png

   The eight drawn cells at one scale (``make plots`` on 2026-12-25 after
   ldo_detect's pair was redrawn, from the GDS of ``make layout``).

6.2 Macro
---------

The macro ldo places the eight cells and joins them by hand-drawn routes on
metal2 to metal4. ldo_cc and ldo_pass sit side by side along the north edge,
ldo_ota below ldo_cc with ldo_divider beside it, and ldo_bias, ldo_enable,
ldo_detect and ldo_discharge in a row along the south edge, on the far side
from the output. ldo_discharge reaches vout through the channel tracks and
the east trunks, about 80 um from the pass device. A p-tap strip
on vss runs across the macro between that row and the rest, and ldo_pass
keeps its own p-tap ring. Every n-well is on vin inside its cell. vfb runs
about 23 um under the OTA to the divider and crosses only the vref route;
gate and vout stay 2 um or more from it.

The macro measures 291.82 by 187.07 um (54,591 um2), with its origin at the
lower-left corner. The pins lie at its edge and are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 16 20 40

   * - Pin
     - Layer
     - Edge
     - Position (um)
     - Width
   * - vin
     - metal3
     - east
     - y 152.27 to 154.27
     - 2 um strap, carries the load current
   * - vss
     - metal3
     - east
     - y 54.09 to 54.59
     - 0.5 um track, quiescent current only
   * - en
     - metal2
     - south
     - x 157.735 to 158.135
     - 0.4 um
   * - vref
     - metal3
     - west
     - y 46.09 to 46.59
     - 0.5 um
   * - vout
     - metal3
     - east
     - y 142.27 to 144.27
     - 2 um strap, carries the load current

The macro uses metal1 to metal4 and the MIM layer. The LEF abstract
(build/layout/ldo.lef, from ``make layout``) gives the pins and covers the
metal of every layer up to metal4 with obstructions, and leaves metal5 open.
No signal should cross the macro on metal5, because the Miller capacitor's
top plates and the pass gate lie under it, so only a quiet supply may pass
over. vin and vout should be
joined at their pins with wires of 2 um or more, the 100 pF decoupling should
sit close to the vout pin, and vref should be brought from its source on a
route kept away from switching nets, because the OTA sees any noise on it as
reference. The macro's substrate must be the chip's vss.

The macro has a configuration of its own, with DRC in the kit's KLayout deck
and in Magic's full rules, LVS of the flattened macro against ldo, ldo_amp
and the eight cells, extraction, the LEF check and the undershoot row on the
macro extracted whole, marked 'extracted macro' below. Its figures come from
the clean-clone ``make check`` run of 2026-12-25 at revision dd973d0, whose
verdict for the macro was SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 30 16 18 18 18

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot_1v7
   * - Undershoot, 1 to 100 uA step, extracted macro
     - at most 200 mV
     - 153.42 mV
     - 154.94 mV
     - 174.59 mV
   * - Undershoot, the cells joined by the SPICE levels, extracted
     - at most 200 mV
     - 152.42 mV
     - 153.85 mV
     - 173.36 mV

The routes raise the undershoot by 1.0 to 1.2 mV. The macro's wiring
capacitance is 1742.7 fF. Before the lead capacitor and the two new cells
(the run at 5cb5722) it was 1252.6 fF, of which 1136.6 fF lay inside the six
cells, and the routes added 32.0 fF on the gate, 3.1 fF on vfb, 29.0 fF on
vout and 8.1 fF on isense; the route split was not measured again. No phase margin is
measured on the macro, because no bench can cut vfb inside its flat
extraction. The vfb pole, set by the divider's 80 to 92 kOhm and some 52 fF of
wiring, lies near 33 MHz, over 400 times the highest unity-gain frequency,
and the route moves it by under 0.01 deg of phase.

.. figure:: plots/macro.png

   The macro's floorplan (``make plots`` on 2026-12-25 after ldo_detect's
   pair was redrawn, from the GDS of ``make layout``).

7 Typical curves
================

The curves come from scripts/plots.tcl (``make plots``), which runs each
bench again through ``signoff sim`` on the eight extracted cells and writes
its waveforms. The start-up and excursion curves were drawn at revision
4403de8, the noise curve at d966d66 and the others at dd973d0, all with the
cells of dd973d0. The routes between the cells are not in
them.

.. figure:: plots/step.png

   Load step from 1 to 100 uA in 100 ns at ff_hot_1v7, the worst corner, with
   the model of section 8 over the transistors. The undershoot is 173.4 mV on
   the extracted cells and 174.7 mV in the model, an error of 0.76%, and the
   model follows the recovery (1% settling 4.28 against 4.34 us,
   section 8.3).

.. figure:: plots/startup.png

   Start-up after enable at ss_cold and tt, at 0 and 100 uA, with en rising
   with the supply and 30 us late, on the 10 us supply ramp
   (``tclsh scripts/plots.tcl -only startup`` at revision 4403de8, whose
   cells are those of dd973d0). The pass gate is held at the supply until
   the reference runs. With en rising with the supply at no load, vout first
   rises to about 0.37 V while vin passes the pfet threshold, because the
   pass device conducts before the hold device can, falls back to about
   0.25 V, and then rises under the loop, so the power-up is not monotonic.
   The discharge cannot deepen that dip: its detector holds dsense low while
   vfb is under vref. With the lead capacitor the output peaks at 1.4036 to
   1.4327 V, under the 1.442 V of the project's startup_peak row.

.. figure:: plots/loop.png

   Loop gain and phase at 0, 10 and 100 uA at tt, and at no load at ff_hot,
   where the phase margin is lowest (58.7 deg at 81.9 kHz; 63.4 deg at
   61.3 kHz at tt, no load).

.. figure:: plots/psrr.png

   Supply rejection at 10 uA at tt, ss_cold and ff_hot: 36.9, 34.3 and
   39.8 dB at 1 kHz.

.. figure:: plots/output.png

   Output against load at 1.7, 1.8 and 1.9 V, tt. The load regulation is
   2.35 to 2.46 mV from 0 to 100 uA, and the three supplies lie within
   0.06 mV.

.. figure:: plots/noise.png

   Output noise density at 10 uA at tt and ff_hot_1v7, as the kit models it
   and with the poly resistor bodies' thermal noise put back (section 7.1).

7.1 Output noise
----------------

The output noise at 10 uA load, 1.8 V and 27 C is 48.9 uV rms from 10 Hz to
100 kHz, and 217 nV/sqrt(Hz) at 1 kHz (the noise run of ``make plots`` at
d966d66; 52.9 uV and 243 nV/sqrt(Hz) at ff_hot_1v7). These figures are
estimates. The
kit's res_xhigh_po body is a behavioural resistor and makes no noise in
ngspice, so the noise bench (benches/noise.sp) puts each body's thermal
noise back from the operating point: 4kT/R of each body, with R its voltage
over its current, reaches vout through the transfer of an ac run with a unit
current across that body. The bodies add 14.4 uV rms from the divider and
1.7 uV from the bias string to the 46.7 uV that the kit models. The bench
checks that both contact heads of every restored resistor appear in the
kit's noise summary. The figures include the 10 kOhm source resistance on
vref of every bench (5.2 uV rms at tt) and no noise of the reference
itself.

The table gives the four corners before the lead capacitor, each from
``signoff sim signoff/ldo.toml noise --corner CORNER`` on 2026-12-25 with
the extracted cells, at revision bd3ae93, whose noise bench and cells are
those of 4b41e71. The lead capacitor lowers the noise at tt from 52.4 to
48.9 uV; the four corners were not run again.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - As the kit models it
     - Bodies restored
     - At 1 kHz, kit
     - At 1 kHz, restored
   * - tt
     - 49.9 uV
     - 52.4 uV
     - 209 nV/sqrt(Hz)
     - 217 nV/sqrt(Hz)
   * - ss_cold
     - 46.3 uV
     - 48.6 uV
     - 209 nV/sqrt(Hz)
     - 217 nV/sqrt(Hz)
   * - ff_hot
     - 55.3 uV
     - 57.9 uV
     - 219 nV/sqrt(Hz)
     - 227 nV/sqrt(Hz)
   * - ff_hot_1v7
     - 54.6 uV
     - 57.3 uV
     - 234 nV/sqrt(Hz)
     - 244 nV/sqrt(Hz)

ngspice also loses the body's temperature coefficient, so at 85 C the
bodies' resistance is taken as the model gives it. In silicon it would be
about 8% lower there, and the bodies' share about 4% lower than shown.

7.2 Load release and supply step
--------------------------------

The load release steps the load from 100 to 1 uA in 100 ns
(benches/release.sp), and the supply step raises vin from 1.7 to 1.9 V in
1 us and lowers it 40 us later (benches/line_step.sp). Both are rows of the
project now (section 4.3), and both miss their 100 mV: the pass device can
only source, and the sink of ldo_discharge, which holds a sustained excess
current, acts too slowly for these edges (section 10). The table gives the
four corners from the clean-clone ``make check`` run at dd973d0, with the
figures before the lead capacitor and the discharge (``signoff sim`` at
c84d705, supply step at 10 uA) beside them. The fall on the step down is
printed by the bench but held by no row.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Release overshoot, now (before)
     - Release, back within 1%, now (before)
     - Supply step up at 10 uA, now (before)
     - Supply step up at 100 uA
   * - tt
     - 140.2 mV (145.1 mV)
     - 6.7 us (10.5 us)
     - 139.0 mV (149.4 mV)
     - 153.9 mV
   * - ss_cold
     - 139.3 mV (143.6 mV)
     - 8.7 us (8.4 us)
     - 150.2 mV (158.6 mV)
     - 164.0 mV
   * - ff_hot
     - 143.4 mV (149.3 mV)
     - 7.9 us (9.1 us)
     - 128.6 mV (139.5 mV)
     - 141.3 mV
   * - ff_hot_1v7
     - 161.3 mV (166.8 mV)
     - 8.4 us (12.4 us)
     - 141.4 mV (152.3 mV)
     - 160.8 mV

.. figure:: plots/excursion.png

   Load release at tt and ff_hot_1v7 and supply step at 100 uA at tt and
   ss_cold, the edge at 0 us (``tclsh scripts/plots.tcl -only excursion`` at
   revision 4403de8, whose cells are those of dd973d0). No curve before the
   lead capacitor and the discharge is drawn; the table above gives those
   figures.

8 SystemVerilog model
=====================

8.1 Use
-------

model/ldo.sv is a timed real-number model of the regulator for chip
simulation in Icarus (``iverilog -g2012``). Its ports are those of section 2,
with the load current as an input.

.. list-table::
   :header-rows: 1
   :widths: 12 12 14 62

   * - Port
     - Direction
     - Type
     - Function
   * - vin
     - input
     - real, V
     - Supply.
   * - vref
     - input
     - real, V
     - Reference.
   * - iload
     - input
     - real, A
     - Load current drawn from vout. A sink fades out below 50 mV of vout. A
       negative value sources current into vout.
   * - en
     - input
     - logic
     - Enable. 0 powers the regulator down. x or z is reported as an error
       and also holds it off.
   * - vout
     - output
     - real, V
     - Regulated output, updated at each step of the model.

The model's defaults are the fit at tt. The fits at the four corners of
section 5 are in model/corners, for use as
``ldo #(`include "ss_cold.svh") u_ldo (...)``. They are generated by
``make model-corners``, which runs the model bench of section 8.3 at each
corner, and each file names the run that made it.

The model integrates five nodes (pass gate, vout, isense, the kick node and
the OTA's mirror node) with Heun's method and an Euler error estimate. A step
whose error exceeds 20 uV is taken again in halves, down to 0.05 ns, and the
step grows to at most 50 ns while nothing moves. A change of any input ends
the step, so no edge is stepped over, and the state moves up to the change
with the inputs as they were. A NaN on an input is reported once and the
last number stands in its place. A sourcing load is taken by the pass
device's body diode, so vout rises to about 0.69 V above vin. The model does
no file I/O.

8.2 Equations
-------------

The model holds the blocks' equations, one node equation for each state.

- Pair: the pair shares the tail as tanh(g vd), with vd the feedback node
  less vref and the offset. The mirror's diode side takes
  I_tail (1 + tanh(g vd)) / 2 and charges the mirror node, whose
  capacitance C_MIRROR sets the lag of the mirror's copy.
- Mirror diode: weak inversion,
  I = I_tail / 2 exp((v_SG - V_MIRROR) / (n U_T)), so it carries half the
  tail at V_MIRROR.
- OTA output: the mirror's copy less the output side's share of the tail,
  plus the output conductance g I_tail / A (v_SG - V_DRIVE0) referred to
  vin. Near its floor the output side's sink fades as
  1 - exp((V_FLOOR + FLOOR_SLOPE (vfb - vref) - v_gate) / V_FLOOR_KNEE),
  because the output device leaves saturation as the gate reaches the tail
  node, and the tail node follows vfb down.
- Tail: the rest current, plus the kicked device at KICK_RATIO times the kick
  diode's current above its rest, plus the slew boost, which grows
  exponentially as vout falls.
- Kick node: the kick diode against a pull-up that follows the mirror
  current as I_KICK (I_mirror / (I_tail / 2))^KICK_EXP. The mirror's copy
  and the clamp share that pull-up, so its exponent is fitted, not taken
  from the geometry. The clamp is a floor on the node.
- Pass device: an EKV law, I_S (F(v_SG) - F(v_SG - N_DRAIN v_SD)), with
  F(v) = ln^2(1 + exp((v - V_T) / (2 n U_T))), from weak to strong inversion
  and through triode, with its output conductance about the fitted drain
  voltage. The body diode conducts when vout is above vin. The replica
  carries K_REPLICA of the saturated current, less where isense comes close
  to vin.
- Sense node: the sense diode with the same law, and the coupling capacitor
  to the kick node.
- Gate and vout: the gate capacitance to ground, the Miller capacitance
  (ldo_cc with the pass device's gate-drain capacitance) between gate and
  vout, 100 pF and the load on vout, and the divider's upper half.
- Feedback node: vfb is a state, joined to vout by the lead capacitor C_LEAD
  and the divider's upper half, and to ground by C_FEEDBACK and its lower
  half. It is eliminated from the vout equation, which gains the two
  capacitors in series.
- Enable: with en low the gate is held at vin and vout is pulled down through
  R_PULLDOWN. The OTA runs T_START_NS after en rises.

8.3 Fit and agreement
---------------------

The model bench, a command bench of signoff/ldo.toml, fits every parameter
at the corner that signoff gives it from four runs of the leaf cells, in
which ldo_bias and ldo_enable feed vbn, ldo_divider gives vfb from vout and
the OTA drives ldo_pass while the bench holds vout and the pass gate.

- The pass gate is swept for the pass law, the replica and the sense diode.
- ldo_pass at 1.2 V gives the triode factor with the gate at 0.15 to 0.3 V,
  where it sits in dropout, and the body diode with vout above vin.
- The OTA reads vfb from a string of the kit's fourteen divider units
  without the lead capacitor, so its plateaus are flat; the drawn divider,
  held on vout beside it, gives BETA, R_DIVIDER and, from its response to a
  147 mV step, C_LEAD and C_FEEDBACK.
- The OTA's current is read on 13 DC plateaus of vfb - vref from -150 to
  +40 mV at the gate of 5 uA, and on 5 plateaus at the gate of 104 uA. The
  first give the offset, the tail and g where the pair balances, the mirror
  law and the kick's rest; the move of the balance point between the two
  gates gives the gain. A 3 mV step of vfb gives the mirror node's time
  constant. The same run gives the slew boost, the kick after a gate step,
  the capacitances on 40 mV triangles, the divider, the pull-down and the
  start-up delay.
- A DC sweep of the gate with vout held at 1.14 V and 1.04 V and the supply
  at 1.2 V gives the OTA's floor and its move with vfb.

Each fit fails the bench when its error is over its bound, when a parameter
has the wrong sign or lies outside its plausible range, when a search ends
at its limit, or when a figure or a data line is missing. The bench then
runs three transistor references on the whole ldo: the step bench, a
sequence of output plateaus (1.7 V at no load and at 100 uA, then 1.9 V at
100 uA and at no load, each read after 20 to 50 us), and the operating
point at 1.2 V and 50 uA in dropout. The model runs through the same step
and plateaus in Icarus, and the dropout level is read 245 us after the
supply falls.

The table gives the model's errors against the transistor references at the
four corners, from ``make model-corners`` on 2026-12-25 at revision dd973d0,
which also gave the figures at tt of the model rows of section 4.3.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Undershoot
     - 1% settling
     - Output level
     - Dropout level
   * - tt
     - 154.72 against 152.42 mV, 1.51%
     - 2.72 against 3.32 us, 18.0%
     - 0.250 mV
     - 3.40 mV
   * - ss_cold
     - 157.78 against 153.85 mV, 2.55%
     - 3.33 against 3.88 us, 14.1%
     - 0.946 mV
     - 0.29 mV
   * - ff_hot
     - 156.96 against 156.95 mV, 0.01%
     - 2.39 against 2.97 us, 19.5%
     - 0.112 mV
     - 1.44 mV
   * - ff_hot_1v7
     - 174.67 against 173.36 mV, 0.76%
     - 4.28 against 4.34 us, 1.4%
     - 0.889 mV
     - 2.13 mV

The output level is the largest error of the four plateaus. The model's
start-up is not fitted beyond its delay and is not compared with the
transistors.

The main parameters of the four sets are listed below.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_1v7
   * - Tail current I_TAIL
     - 567 nA
     - 443 nA
     - 846 nA
     - 579 nA
   * - Pair g G_PAIR
     - 9.81 /V
     - 10.52 /V
     - 8.24 /V
     - 8.82 /V
   * - OTA gain GAIN
     - 129.1
     - 116.1
     - 145.2
     - 131.9
   * - Offset V_OFFSET
     - 1.42 mV
     - 1.23 mV
     - 1.71 mV
     - 1.62 mV
   * - Pass V_T and n
     - 1.043 V, 2.04
     - 1.143 V, 2.17
     - 0.849 V, 1.75
     - 0.852 V, 1.75
   * - Triode factor N_DRAIN
     - 1.49
     - 1.80
     - 1.33
     - 1.33
   * - Miller C_MILLER
     - 8.24 pF
     - 9.26 pF
     - 7.27 pF
     - 9.25 pF
   * - Mirror node C_MIRROR
     - 1.97 pF
     - 1.76 pF
     - 2.01 pF
     - 1.73 pF
   * - Floor at vfb = vref, and its slope
     - 0.292 V, 0.46
     - 0.246 V, 0.36
     - 0.380 V, 0.71
     - 0.394 V, 0.74
   * - Divider R_DIVIDER
     - 350 kOhm
     - 402 kOhm
     - 297 kOhm
     - 402 kOhm
   * - Lead capacitor C_LEAD
     - 9.69 pF
     - 10.86 pF
     - 8.54 pF
     - 10.86 pF
   * - Start-up delay T_START_NS
     - 239 ns
     - 313 ns
     - 206 ns
     - 272 ns

The kick diode's slope factor comes out at 0.9 to 1.2, and the pull-up's
exponent at 1.3 to 2.2. These are
effective values: the kick node settles over several microseconds, so its
plateau readings are not fully at rest, and the clamp's current is folded
into the pull-up.

With the Miller capacitor wired to vfb in place of vout (the first planted
fault of section 9) the lead capacitor now hides the slip: above its zero
vfb follows vout, so the faulted loop undershoots 154.0 mV against the
model's 154.5 mV, an error of 0.3%, and the fault is not caught (design note
59). With the Miller capacitor wired to vin the loop loses its compensation,
the transistors undershoot 1311 mV against the model's 154.5 mV, and
model_undershoot reads 88.2% (``signoff sim`` of the model bench at 484aae5
with each patch).

The self-checking testbench model/ldo_tb.sv runs in ``make check``. It
checks the following.

- An RC step with a 55 ns time constant and no loop matches its closed form
  within 1 mV at the time of each update.
- Tightening the step's error bound tenfold moves the undershoot by less
  than 1% (0.001%).
- Over 30 us of steady load the model takes fewer than 1500 steps (1429).
- The enable sequence settles and pulls down, and en = x holds the regulator
  off.
- A NaN on vin for 1 us and on iload for 1 us leaves vout unmoved.
- A sourcing load of 100 uA lifts vout onto the body diode (2.486 V at
  1.8 V).
- In dropout at 1.2 V and 50 uA vout is steady and within 10 mV of the
  transistors' operating point (1.1397 against 1.1434 V).
- No output is NaN or infinite.

The model bench's 100 us step run takes about 1 s of CPU in Icarus against
4.6 s before this revision (``make model-corners`` at tt, 1.03 s
user time for the step testbench at revision 33c1034). The bench's arithmetic
(benches/model/fit.tcl) is tested on known answers in tests/model, among
them the fits' failures at a search limit, out of bounds and on a NaN.

9 Verification
==============

The planted faults below are patches that signoff applies to a copy of the
project in the same ``make check`` run. Three of the four were caught.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Fault
     - Must fail
     - Seen
   * - Start-up stack of ldo_bias disconnected in its schematic and in its
       layout script together, so LVS still matches and the extracted cell
       has no start-up
     - bias_start
     - caught, 8.1e-06 uA at ss_cold
   * - Miller capacitor's bottom plate on vfb
     - model_undershoot
     - missed, 0.3% (listed in signoff/pending)
   * - Miller capacitor's bottom plate on vin
     - model_undershoot
     - caught
   * - Pair gates swapped in one quadrant of the drawn OTA
     - LVS of ldo_ota
     - caught

The only logic in the IP is the enable buffer, two inverters of transistors
inside ldo_enable, which every bench simulates. An Icarus reset test and the
OpenROAD flow of the specification's logic items therefore do not apply, and
no logic fault is planted.

10 Not simulated and open items
===============================

The following were not simulated or not checked.

- The routes between the eight cells in every row but the macro's
  undershoot. The locked rows hold each cell extracted alone and joined by
  the hand-written levels ldo_amp and ldo. The phase margin, the output
  accuracy and the start-up were not run on the extracted macro.
- The temperature coefficient of res_xhigh_po, which its behavioural model
  in ngspice loses. The divider's ratio does not depend on it, but the bias
  current's move with temperature is not seen.
- Noise in transient, where ngspice's devices are silent. The output noise
  of section 7.1 is a .noise estimate with the poly resistor bodies put
  back.
- Antenna rules, and wire resistance (the extraction is capacitance
  only).
- Mismatch on the step, restep, start-up and glitch benches.
- The model's start-up against the transistors, its response to a supply
  step or a load release, and its noise. Only the model rows at tt run in
  ``make check``; the other corners' figures of section 8.3 come from
  ``make model-corners``.
- The load release and the supply step at mismatch or at the crossings
  (section 7.2 gives the four corners).
- The brown-out at mismatch or at the crossings, and the model's response
  to it.
- The spread of ldo_detect's trip point with mismatch, beyond 18 fixed
  seeds on a scratch copy with vout held 1% high (the sizing report
  estimates 6.4 mV sigma at vfb).

The open items of signoff/pending are listed below with their figures, from
the same run where the item is a row.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Item
     - Reason and best figure
   * - Load release (release_overshoot)
     - 139.3 to 161.3 mV at the four corners against 100 mV. Five attempts
       are recorded (design notes 52 to 54). The sink of ldo_discharge holds
       a sustained excess current, but the detector at 0.1 uA is too slow to
       act within the 0.3 us in which a release overshoots, and the gate
       pull-ups that were fast enough oscillated with the detector's
       mismatch or pulled vout under its target afterwards.
   * - Supply step up (line_up)
     - 128.6 to 164.0 mV at 10 and 100 uA against 100 mV, with the same
       attempts. The pass device sources milliamperes once its gate falls
       behind vin.
   * - Brown-out (brownout_peak)
     - 1.3995 to 1.6912 V against 1.5 V; the dip to 1.2 V for 20 us misses
       at every corner at no load (1.684 to 1.691 V) and at ff_hot and
       ff_hot_1v7 at 100 uA (1.603 V). The same attempts.
   * - Miller-to-vfb fault (faults)
     - No longer caught by model_undershoot: above the lead capacitor's
       zero vfb follows vout, so the faulted loop undershoots 154.0 mV
       against the model's 154.5 mV (0.3%). The case stays in as a miss,
       and the Miller-to-vin slip beside it is caught.
   * - Undershoot budget
     - 173.4 mV at ff_hot_1v7 against the plan's 165 mV. The
       specification's 200 mV is met.
   * - Start-up budget
     - 41.0 us at ss_cold with en rising with the supply against the plan's
       35 us, because the gate hold adds the reference's start and the
       gate's fall from vin. The specification's 50 us is met.
   * - Quiescent budget
     - 6.32 uA at tt against the plan's 5.7 to 6.1 uA, because the replica
       draws 0.34 uA at no load and the overshoot detector 0.14 uA. The
       specification's 10 uA is met and the 6 uA stretch row is missed.
