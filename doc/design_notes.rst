==============================
novrail_ldo design notes
==============================

Each note records a failure met while the regulator was built, with its cause
and the fix. Notes 1 to 9 are from the first cut, on the schematic. Notes 10
to 14 are from the prototype of the replica kick, on scratch copies of the
schematic netlists, notes 15 to 25 from the drawn core, and notes 26 and
later from the second revision, which draws every cell and mends the
start-up.

1 pfet_01v8 threshold near 1 V
==============================

The no-load pass gate settled 0.78 V below vin at tt, not about 0.25 V as the
plan had it. The kit's pfet_01v8 model gives a threshold of 0.97 to 1.06 V at
these lengths (operating point at tt, 1.8 V). The OTA still has room, because
its mirror diode also sits near 1.1 V and the pair's drains stay 0.26 V above
the tail. No device was changed. The headroom figures of the sizing report
come from the gm/ID tables and replace the plan's estimates.

2 Undershoot set by the pfet slope factor
==========================================

Widening the pass device from 175 to 400 um moved the undershoot at ff_hot by
less than 2 mV (flat runs at ss_cold and ff_hot). The tables show why:
pfet_01v8 at 104 uA and L = 0.4 um tops out near gm/ID 16 at ff and 18 at tt,
so the gate swing from 5 to 104 uA stays near 200 mV at ff_hot for any
width. The pass width is therefore set at gm/ID 16 at ss_cold (175 um, 35
fingers), and the undershoot of 172 to 186 mV meets the 200 mV limit but
misses the plan's 165 mV budget. A larger minimum pass current would shrink
the swing, and the quiescent limit leaves no room for it. The budget miss is
listed in signoff/pending.

3 Unity-gain frequency at ss_cold below its budget
===================================================

With the pair at W/L = 4/10 um the loop bench gave 43.7 kHz at ss_cold, under
the 45 kHz budget that keeps PSRR at 33 dB. The lengths of 10 and 12 um were
also outside the gm/ID tables, which end at 8 um. The pair moved to 5/8 um and
the mirror to 20/8 um (same areas within the plan's bounds), which raised
gm1 and gave 46.8 kHz at ss_cold and 79.7 kHz at ff_hot (flat runs of the
loop bench with the pass device still at 300 um). The signoff run of
2026-12-25 gives 46.8 and 79.4 kHz with the final 175 um.

4 Measures run twice in a controlled deck
=========================================

A deck with ``.meas`` lines and a ``.control`` block that calls ``run``
evaluated the ``.meas`` lines twice, and the second evaluation of a ``param``
measure printed ``failed``. Every bench with a control block now does all its
measuring inside the block.

5 Operating-point vectors lost after the AC runs
=================================================

In the loop and PSRR benches ``v(vout)`` read after ``op`` was no longer
available once the AC runs had made their own plots, so the regulation check
saw no vector. The benches read ``op1.v(vout)`` instead.

6 Positive feedback passed the operating-point check
=====================================================

A toy loop with its amplifier inputs swapped still found a linear operating
point inside the 1.3 to 1.5 V window, and the loop bench printed a phase
margin for it. The bench now also requires the loop phase at 10 Hz to lie
within 90 degrees of zero before it prints any figure. The swapped toy is a
case of the loop test.

7 Integer division in the sizing script
=======================================

``150 / 8`` in a Tcl expression is 18, so the mirror width came out 15 um
instead of 20 um. The area quotients now use ``double()``.

8 Lookup misses on a coarse table grid
=======================================

A first table with VDS in 50 mV steps and VSB at 0, 0.3 and 0.6 V missed a
direct ngspice operating point by 2.5% in id and 9% in gds near VDS = 0.1 V,
and by up to 1.4% in gm at an off-grid VSB. The kit's models also jump by up
to about 10% at some bin edges in L at ss and ff. The table now steps VDS by
12.5 mV up to 0.25 V, holds VSB at 0, 0.2, 0.4 and 0.6 V, samples every bin
edge on both sides and never interpolates across one. The forward test points
now agree within 0.01%.

9 xschem netlists that pass with a fault
========================================

xschem wrote a netlist and exited 10 for a floating body pin, exited 0 with
``IS MISSING`` in the netlist for a symbol it could not find, and takes the
``.subckt`` port order from the cell's symbol rather than its schematic.
cells/netlist.sh therefore fails on any non-zero exit, on ``IS MISSING``, and
on a ``.subckt`` line whose ports differ from the cell's table.

10 Undershoot at ff_hot_1v7
===========================

With the fourth corner (ff, 1.7 V, 85 C, passives high) the step bench gave
203.3 mV of undershoot against the 200 mV limit, and 203 to 204 mV at every
process at 85 C with the passives high. The divider current falls to 3.5 uA
with the resistor high, so the pass gate swings furthest, and the 0.6 uA
tail cannot move the gate within the 400 ns to the minimum while the Miller
capacitor holds it to vout. The fix is the replica kick of the OTA tail
(notes 11 to 13, and A1 to A5 of the design review table).

11 Positive inner loop of a DC-coupled replica bias
====================================================

A first fast path fed a replica of the pass current straight into the OTA
tail (1/25 of the pass device, mirrored 2:1, with and without a sink that
cancels the no-load share). It cut the undershoot to 148 to 173 mV, but the
loop from the pass gate through the replica and the tail back to the OTA
output is positive feedback, because the mirror diode and the tail node move
with the tail current and the five-transistor output current falls as the
tail rises. With vfb held, that loop reached +9.8 dB at 100 uA at tt and
+17.7 dB at ff_hot_1v7, and the loop bench read a low-frequency phase of
-180 degrees and refused the operating point. The replica is therefore
coupled to the tail through a capacitor, so the inner loop has no DC gain.

12 Kick node biased through a resistor from vbn
================================================

A kick node biased from vbn through 0.5 to 5 MOhm, with the kicked device
carrying up to three quarters of the tail, gave 138 to 164 mV. On a 100 to
1 uA step the negative kick pulled vbn down through the resistor by about
0.7 uA, more than the 0.46 uA of the reference at ss_cold, the reference and
the tail sagged, and vout stayed at 1.55 V for 25 us. The kick node now has a
diode of its own with about 20 nA from the mirror, so a negative kick only
turns off the kicked device's small DC share and never reaches vbn.

13 Narrow mirror devices off their ratio
========================================

A pfet_01v8 of W = 0.5 um mirrored from the 20 um mirror diode carried 5.6
times its width ratio in a transient operating point at tt, and a 0.42 um
nfet diode against a 4.2 um device gave 5.2 to 1 for a 10 to 1 ratio. The
kit bins its models by finger width, and the narrow bins sit far from the
wide ones in weak inversion. Ratioed devices now share one finger width (the
mirror in 2 um fingers, m6, the kick diode and the kicked device at 2 um).

14 Ringing in the bias bench's supply current
=============================================

With 30 mismatch samples at ss_cold the bias bench read -0.70 and -0.56 uA
in two samples, where vbn showed that the reference had started in every
one. The current through the supply meter rang between about 1.7 and 4.3 uA
from one 20 ns step to the next, an artefact of the trapezoidal steps on a
source current, and the bench read a single point. It now averages the
current over the last microsecond, which gives 2.95 to 3.09 uA at ss_cold.

15 Extracted Miller array 4% high
=================================

The drawn ldo_cc reads 9.51 pF at ss_cold in its own bench, against 9.14 pF
on the schematic and a 9.40 pF bound. Magic's sky130A extraction counts the
metal4 over every MIM top plate as 36 fF of coupling to the bottom plate,
because its MIM plane does not shield metal4 from metal3, and the kit's
device model already holds that capacitance. A lone generator unit shows the
same 35.8 fF beside 815 fF. Lower contact coverage on the top plate would hide
most of it but would leave the kit's series resistance optimistic, so the
array keeps full coverage. The row stands pending with a reason that starts
with 'tool:', and ldo_cc_schematic.toml holds the same bench and band on the
schematic.

16 Guard ring without metal
===========================

The kit's resistor generator draws its guard ring in local interconnect only,
so the divider's vss had no metal to label or to tie. Setting viagl and viagr
to 100 puts metal1 on the ring's two sides, and the metal1 drops from the
resistor heads cross the other two sides in local interconnect.

17 Five upper units in fourteen slots
=====================================

Five units cannot sit symmetrically among fourteen. The upper units of the
divider take slots 2, 5, 8, 10 and 13 and the lower ones the rest, so both
centroids lie within a tenth of a pitch of the row's centre (7.6 and 7.44
against 7.5). LVS merges series resistors and cannot see the order, so it was
traced in the extracted netlist.

18 Nets named only by labels
============================

The first netlist of the redrawn ldo_bias cut the beta multiplier off from
vbn and vbp, which came out as net1 and net2. xschem names a net from a label
or a pin and ignores the lab attribute of a wire, and the wired core had
neither. Labels at the ends of the vbn and vbp buses fixed it, and a netgen
run of the old netlist against the new one (15 devices, circuits match
uniquely) showed that the connectivity was kept.

19 A planted fault that crashes instead of failing
==================================================

Leaving the start-up device's drain unwired makes xschem exit 10, so the
netlist build fails and the fault is a crash rather than a catch. The planted
patch mistypes the drain's label instead, which netlists cleanly and leaves
the reference at 3 to 41 fA against 3.0 to 6.2 uA.

20 Measure results rounded to seven digits
==========================================

The idle bench first took the excess current of ldo_bias as the difference of
two averaged measures, which keep seven digits, and read 1.01e-5 uA against
1.04e-5 uA. It now averages the difference sample by sample.

21 Bias that never started in the fit deck
==========================================

The first pass sweep of the model bench held vout at the supply ramp from
0 V, and vbn stayed at 0.05 V. The start-up device of ldo_bias is a pfet
whose gate senses vout, and a vout that rises with vin never turns it on.
The fit decks now hold vout at 0 V until 14 us, as the pull-down would, and
then take it to its level.

22 Replica ratio solved upside down
===================================

The first fit returned a replica ratio of 9.68 instead of 0.094, because the
least squares was solved for its reciprocal, and the model's step ran into a
NaN. The ratio is now the solution itself, and the step testbench stops with
an error on the first NaN.

23 OTA transfer read during a recovery
======================================

The OTA's transfer sweep began at 1.3 V straight after the boost ramp, so its
first 30 mV took the mirror's recovery for transfer. The tanh fit gave a
0.84 uA tail against a 0.53 uA plateau, and at ss_cold no boost was left above
that tail, so the fit stopped. The vout hold now rests 2 us at 1.15 V before
a slower sweep, the fit spans -0.2 to +0.06 V of input, and the boost is read
above the level at 1.15 V. The model's undershoot then lies within 1% of the
transistor reference at tt, ss_cold and ff_hot_1v7 (signoff sim runs of the
model bench at each corner on 2026-12-25).

24 Known answer off by a step
=============================

The model's RC known answer first read 2% high. The gate started at 0 V, so
the first update ran the pass device fully on for 1 ns and left 45 mV on
vout. With that fixed, the answer was still one step ahead, because each
update moves the state over the step that ends at it with the inputs it sees
then. The pull-up now holds the gate before the update, and the testbench
counts the load from the update before the one that sees it; the four samples
then lie within 0.03 mV of 1.4 V (1 - exp(-t / 55 ns)).

25 False operating point accepted by the AC benches
===================================================

A load sweep of the psrr bench, made for the datasheet's output curve, found
an operating point at 92 uA with vout at 1.356 V, vbn at 0.16 V and the nodes
of the bias resistor at gigavolts. This is the false solution of
res_xhigh_po, and the loop, psrr and sense benches, which checked only that
vout lay between 1.3 and 1.5 V, would have taken it. They now also require
vbn between 0.3 and 1.2 V (0.60 to 0.64 V at ff_hot and ss_cold), and a loop
test holds a toy with its reference collapsed to no figure. The loads that
the benches run (0, 10 and 100 uA) were never affected.

26 Reference left off by a short en pulse
=========================================

A low pulse of 10 to 50 ns on en empties vbn through the power-down switch
within nanoseconds, while the output pull-down has no time to empty the
100 pF on vout. The start-up pull-up had its gate on vout, so with vout still
at 1.1 to 1.35 V it stayed off, and the reference stayed off for 0.27 ms at
tt and up to 4.8 ms at ss_cold. The pull-up now has its gate on vbn, so it
fires whenever the reference is off, whatever vout does, and su_pd, a copy of
the reference diode, overrides it once the reference runs. The glitch bench
gives 11.3 to 26.6 us back to 1% at the four corners (``signoff run`` of
signoff/ldo.toml on the drawn cells, 2026-12-25).

27 Pull-up longer than the kit's models
=======================================

The first cut of the new pull-up was one pfet_01v8 of 0.42/60 um, and every
run stopped with 'could not find a valid modelname'. The kit's pfet_01v8
bins end at L = 20.2 um. The pull-up is therefore a stack of four 0.42/20 um
devices, 80 um of channel in all, which draws 4.5 to 37 nA from vaux in
regulation at the four corners.

28 Start-up stack estimate reads low
====================================

The sizing script estimates the stack's current from the 8 um table scaled by
8/L, and reads 7.5 nA at tt where the simulation gives 14.1 nA. Stacked
devices share the drop, so each sits further from saturation than the one
long device of the estimate. The stack is sized against a quarter of the
0.1 uA idle row instead of half, which gives four devices.

29 Output peak on start-up
==========================

At no load on the 10 us supply ramp the output rose to 1.547 V at ff_hot,
because the pass gate sat near 0 V until the reference woke and vout
followed vin. The pass gate is now held at vaux by mh while the hold node hb
is low. hb starts at vss on any ramp through its 8 x 8 um MIM, mhd holds it
there while the start-up fires, and mhc, a copy of the reference branch,
raises it once the reference runs. With en rising with the supply, the hold
adds the reference start and the gate's fall from vin to the start-up time:
at tt the run with en rising with the supply went from 13.5 us to 26.0 us,
and the worst start-up at ss_cold from 38.0 us (en 30 us late) to 42.9 us
(en rising with the supply), against 50 us (``signoff sim`` of the startup
bench before and after the change, and the ``signoff run`` of note 26). With
en 30 us late nothing changes, because ldo_enable holds the gate while en is
low.

30 Loop overshoot at the end of the start-up slew
=================================================

With the gate held, the peak after enable was still 1.4359 to 1.4610 V at the
four corners, the same with en 30 us late and on a 1 us ramp, against the
1.442 V of the startup_peak row. This is the loop's own overshoot. vout
rises at the slew rate I_tail/Cc while the pair is fully unbalanced, so the
mirror node is cut off, and when vfb reaches vref the loop must lift the gate
by the drive of the 100 pF charging current before vout stops. The overshoot
scales with the slew rate over the unity-gain frequency, which is set by the
pair's gm/ID and not by the tail or Cc. A soft start on vref (1 MOhm and 2 or
4 pF, discharged while disabled) was tried on a scratch copy and brought
ff_hot to 1.4025 V but left ss_cold at 1.4427 V, because there the slew is
slowest and the soft start is over before vout arrives.

31 Integer division in the enable layout
========================================

The first LVS of ldo_enable found vin, en, on and onb shorted. Tcl's
``expr {$w / 2}`` divides whole numbers as integers, so a width of 1 um gave
an offset of 0 and placed the pfet's gate contact on its drain strip. Every
offset now divides by 2.0.

32 Metal1 area on unused gate pads
==================================

Magic's full rules flagged met1.6 (minimum area) on the unused gate pads of
the L = 0.15 um inverters, where the generator draws 0.29 by 0.23 um of
metal1. Turning the unused contact off re-centres the device and moves every
offset, so each unused pad is covered by a 0.32 um square of metal1 instead.

33 MIM contact coverage
=======================

Note 15 kept full contact coverage on the MIM units. The arrays are now drawn
at ``ccov 5``, so the only metal4 over a top plate is the contact strip and
the short run to the comb. The Miller array reads 8.17, 9.19 and 7.21 pF at
tt, ss_cold and ff_hot against 9.51 pF at ss_cold before, its wiring
capacitance fell from 465 to 149 fF, and the pending row with its 'tool:'
reason and the schematic stand-in configuration are gone. The series
resistance of the thinner contact is far below the gate node's impedance at
the loop's 46 to 80 kHz.

34 Hold node beside switching buses
===================================

The first layout of ldo_bias ran hb beside the x and vout buses, with about
5 fF of coupling to each. A step on either would move hb against its 137 fF,
so hb was moved between quiet buses and now couples mainly to vss, vaux and
vbp.

35 A matched row with no shared net
===================================

mn1 and the four units of mn2 share no drain or source net (vbn and vss
against vbp and the resistor's top), so a dummy could not bridge them in one
diffusion. Each unit is a device of its own in one row, D B B A B B D, with
neighbouring guard rings overlapped.

36 Start-up peak left open
==========================

After the three attempts of notes 29 and 30 the startup_peak row still misses
at every corner, and it stays in ``signoff/pending`` with its best figure.
The overshoot is set by the phase of the loop at the end of the slew, so the
proposed fix is a feed-forward capacitor across the upper divider resistor,
which adds a zero below the unity-gain frequency. On a scratch copy with
twelve 20 by 20 um MIM units from vout to vfb beside the extracted divider,
``signoff sim`` of the loop bench gave 58.8 deg at ff_hot with no load,
against 51.9 deg without them, at 82 kHz against 79 kHz. The capacitor
changes the loop, the divider's layout and the model's fit, so it is not
built until it has had its own design review; the start-up peak with it was
not measured on the drawn divider.

37 Plots stopped by an open row
===============================

``make plots`` at revision f319a25 drew every curve but the start-up, because
``signoff sim`` exits non-zero when a row misses and the start-up bench
carries the open startup_peak row. The plot of a bench with an open row now
accepts that exit only where every row of the log reads met or missed and the
log ends with signoff's closing line, prints the missed row, and shows the
peak of each curve in its key. A run that did not finish still stops the
plot when its folder or figure is read.

38 Metal3 pads under the minimum area
=====================================

The first macro failed m3.6 in KLayout's deck at four places and met3.6 in
Magic's full rules at twelve, wherever a via2 sat on a via3 with no metal3
track through it. The two vias' pads leave 0.42 by 0.42 um of metal3, under
the 0.24 um2 minimum. Each such stack now carries a 0.5 um square of metal3.

39 LEF size doubled
===================

The first LEF of the macro gave a SIZE of 369.54 by 326.54 um, twice the
layout. The FIXED_BBOX property was read back at another scale than it was
written in, because ``gds read`` of the leaves had rescaled Magic's internal
grid. The property is no longer set, so the SIZE is the layout's own box
(184.77 by 162.27 um).

40 Whole nets as LEF pins
=========================

A plain ``lef write`` made each pin the whole flattened net, with the n-well,
p-well and local interconnect of every leaf, about 2,400 lines. ``lef write
-hide`` gives each pin as its piece at the macro's edge and covers the rest
with obstructions, which the LEF check accepts.

41 Model step that never grew
=============================

With the adaptive step, a 400 us run of the line and load testbench took
62 s. The wait before each update is rounded to the 1 ps time precision, so
a span such as 0.40444 ns arrived as 0.404 ns, counted as a step cut short by
the span, and could only shrink the next one. A span within 1 ps of the step
now counts as a whole step, and the step grows to 50 ns in quiet
regulation.

42 Model wait of zero at the OTA's start
========================================

At ss_cold the step testbench used up all memory within 11 us. The wait up
to the OTA's start came to 0.3 ps, which the time precision made a wait of
zero, and the update loop spun at one time. The OTA now counts as started
within 1 ps of T_START_NS, and no wait is shorter than 1 ps.

43 Mirror law from a fixed tail
===============================

The first mirror fit took the diode's current as (tail + iota) / 2 with one
tail for every plateau, and the current then grew faster than exponentially
with vsg, which no device law follows, so the EKV fit ran to its search
limit. The kick node moves by 40 mV over the plateaus and the kicked device
with it. The tail is now corrected for the kicked device at each plateau,
and the law is fitted as weak inversion near balance.

44 Model dropout 45 mV low
==========================

The first dropout comparison at tt gave 1.095 V against 1.143 V. The floor
was read on a gate ramp of 58 mV/us, where the crossing lies at 0.227 V
against 0.218 V static, and the triode factor was fitted over gates of 0.1
to 0.4 V, which leaves 5.5% too little current where the gate sits in
dropout. The floor now comes from a DC sweep, the triode factor from the
gate range about the floor, and the floor is set so that the model's own OTA
current crosses zero where the transistors' does.

45 Model collapse in dropout at ss_cold
=======================================

With a fixed floor the model's vout fell to 0.05 V in dropout at ss_cold,
where the transistors hold 1.038 V. There the gate must fall below the floor
read at 1.14 V to carry 50 uA, and it does in the transistors, because the
tail node follows vfb down as vout drops. A second sweep at 1.04 V gives the
floor's slope against vfb (0.36 to 0.74 over the corners).

46 Floor reaching into regulation
=================================

At ff_hot and ff_hot_1v7 the model's level at 1.7 V and 100 uA was 2.4 mV
low. The floor's exponential, fitted over 0.1 to 0.4 V, where the sink had
not yet levelled out, had a knee of 0.12 V and still took 4% of the sink at a
gate of 0.7 V. The knee is now fitted on the sink side, from 20 mV below the
crossing up to 0.8 V, and comes out at 0.045 to 0.057 V.

47 Model testbench stimulus written three times a nanosecond
============================================================

The line and load testbench wrote vin and iload up to three times in each
nanosecond, once for each phase of the stimulus, so each input changed and
changed back, and every change ended a step of the model. Each input is now
written once from the phase that holds, and the flat parts of the step
testbench are written once.

48 Kick fit at the edge of its grid
===================================

At ff_hot and ff_hot_1v7 the kick diode's slope factor came out at 1.1, the
lowest value of its grid, and the new search-limit check stopped the bench.
The grid now runs from 0.8 to 2.2, and the fits land at 0.9 to 1.2, inside
it. These are effective values, because the kick node has not fully settled
on the plateaus and the clamp's current is folded into the pull-up.

49 Testbench check scheduled in the past
========================================

A first version of model/ldo_tb.sv read the NaN case at 80 us after a check
that had already waited to 100 us. The negative delay became a very long
one, and the simulation ran on until it used 19 GB. The NaN case now runs in
an initial block of its own.

50 Start-up peak closed by a lead capacitor
===========================================

The loop overshot at the end of the start-up slew because vfb lagged vout,
and the peak reached 1.461 V at ff_hot against the project's 1.442 V. Twelve
20 x 20 um MIM units (9.7 pF at tt) from vout to vfb across the five upper
divider units put a zero at 101 to 175 kHz, 1.94 to 2.10 times the
crossover, so vfb leads vout while it slews. The peak falls to 1.4106 to
1.4322 V at every corner, ramp and enable delay (``signoff sim`` at
c5ceb33), and the no-load margin at ff_hot rises from 51.9 to 58.8 deg.

51 Model fit behind the lead capacitor
======================================

The model fit steps the held vout in 20 ns and reads the OTA on plateaus
2.2 us later. Behind the lead capacitor vfb settles with (R_top || R_bot) C,
about 0.8 us, so the first high plateau read 3.3 mV high, the fit found no
zero crossing, and the mirror capacitance came out at 0.59 pF instead of
2.0 pF. The OTA in the fit deck now sees 9/14 of the held vout directly, and
the divider's own vfb is read for BETA after 4 us at 1.4 V.

52 Gate pull-up to vin kicked vout through the Miller capacitor
===============================================================

A first discharge drove a pfet from vin onto the pass gate when vout rose
above the detector's trip. The gate went all the way to vin, and its 1 V rise
pushed about 70 mV into vout through the 8 pF of ldo_cc, so the release
overshoot stayed at 142 to 159 mV at tt. An nfet follower that lifts the gate
only to vin - Vt took the overshoot to 88 to 103 mV (scratch runs on the
extracted core), but see note 53.

53 Fast detector not safe with mismatch
=======================================

The detector that made note 52's figures used 0.5 um mirrors at 0.1 uA for
speed. With the kit's mismatch (12 fixed seeds, vout forced 1% high) 2 of 12
samples fired the gate pull-up and one drew 88 nA through the sink, and a
detector offset of 30 mV made the pull-up take over regulation and oscillate
(32 mV peak to peak at tt, design review D1). The pull-up also left vout
54 mV under its target after a release (D2). The pull-up was removed, the
mirrors were lengthened to 2/2 um, and the sink alone was kept. Note 54
lists the recorded attempts at the excursion rows.

54 Excursion rows out of reach of a sink alone
==============================================

Five attempts were recorded against release_overshoot, line_up and
brownout_peak (scratch runs on the extracted core at the four corners): a
pfet gate pull-up to vin (release 142 to 159 mV), a fast detector with an
nfet follower onto the gate (release 88 to 110 mV, supply step 47 to 77 mV,
brown-out 1.40 to 1.49 V, but unsafe by note 53), and a matched detector with
a current-limited pull-up (release 139 to 140 mV), and a matched detector
whose tail is kicked by the rate of vout, driving a pull-up current of up to
about 4 uA into the gate (release 112 to 119 mV and supply step 91 to
100 mV at tt and ss_cold, but vout then fell 153 to 272 mV under its target,
because the pull-up kept pushing through the lag of its mirrors), then the
same detector driving an nfet follower onto the gate whose drive is clamped
at the level of a pass replica carrying about 5 uA (release 97 to 128 mV,
with vout 7 to 52 mV under its target afterwards). A sink on vout cannot hold
these excursions, because the pass device sources milliamperes once its gate
falls behind vin, and the detector at 0.1 uA is too slow to act within the
0.3 us in which a release overshoots. The rows stay in signoff/pending with
the figures of the sink alone.

55 Miller capacitor pumps dsense at start-up
============================================

The sink's 2.4 pF Miller capacitor couples the start-up ramp of vout onto
dsense, about 0.18 uA against the 20 nA that the detector's copy pulls down,
and the sink then stayed on for about 100 us. A clamp in ldo_detect now
holds dsense low while vfb is under vref.

56 Chain leakage at 85 C
========================

An lvt 0.15 um mirror in the first gate pull-up leaked enough at ff and 85 C,
multiplied 30 times, to lift its output to 1 V in regulation. Regular-Vt
devices and 0.3 um pfets fixed it before the pull-up was removed (note 53).

57 Supply fixed by the row
==========================

signoff stopped the line step and brown-out benches because they never use
``{vdd}``. Both rows start from 1.7 V at every corner by definition, so each
row now gives that as its reason.

58 Model without the lead capacitor
===================================

With the lead capacitor in the divider the model, whose vfb was BETA times
vout, settled the load step in 1.69 us against the transistors' 3.32 us once
the fit deck was mended (note 51), and model_settling read 21.6%. vfb is now
a sixth state of the model, joined to vout by C_LEAD and to ground by
C_FEEDBACK and the divider's two halves. Both capacitances are fitted from
the divider's response to the 147 mV step at 91 us of the fit deck
(9.69 pF and 0.17 pF at tt). The fit deck's OTA first read 9/14 of vout from
an ideal source, which removed the divider's 80 kOhm from the pair's gates;
the kick fit then ended at the edge of its grid at ss_cold and ff_hot. It now
reads a string of the kit's fourteen units without the lead capacitor, and
``make model-corners`` fits all four corners again. model_settling reads
18.0% at tt (``make model-corners`` at dd973d0),
against 15.7% before the lead capacitor.

59 Miller fault hidden by the lead capacitor
============================================

The planted fault that wires ldo_cc from the gate to vfb was caught at 20.41%
against the model row's 20%. Above the lead capacitor's zero vfb follows
vout, so a Miller capacitor on vfb compensates almost as on vout: the
transistor reference now undershoots 154.0 mV against the model's 154.5 mV
(0.3%). The case stays in and is listed in signoff/pending as a miss. A
second slip, ldo_cc wired to vin, removes the Miller compensation; its
reference undershoots 1311 mV and the model row reads 88.2%.

60 Noise bench names after the divider's new layout
===================================================

The noise bench puts each divider body's thermal noise back by name, and the
names are the extraction's. The lead capacitor's MIM units renumbered the
divider's devices, so the bench addressed a capacitor as a resistor and
ngspice stopped with a segmentation fault. The bench now names the fourteen
units of the new extraction, and its span check still stops a run that
leaves a unit out. The toy dividers of the noise bench's tests (tests/cases/noise)
carry the same names, and a first CI run failed six tests until they were
renamed with the bench.

61 Tie of zero width in ldo_detect
==================================

A metal1 tie's half-width was computed as ``[dim $name w] / 2``, which Tcl
takes as integer division, so a 1 um device gave a tie 0.02 um wide and
broke rule m1.1. The script divides by 2.0.

62 Floating poly contacts under minimum area
============================================

In a first ldo_discharge the unused lower gate contacts of a 0.3 um pfet
were left alone and broke rule m1.6 (0.083 um2). A metal1 line joins them,
as the upper contacts are joined. The device left the cell with the gate
pull-up.

63 Fault patches behind a changed context
=========================================

The macro's planted vfb-to-vref patch and the Miller patches quote the
lines around their change. Adding the detector's routes to layout/ldo.tcl
and realigning spice/ldo_amp.spice moved or changed those lines, so the
patches failed to apply (the Miller patch stopped the fault run of one
``signoff run``). Each patch was made again against its file.

64 Lead capacitor over the divider string
=========================================

Twelve 20 x 20 um units do not fit over the 57 x 46 um string. They are
drawn as a 4 by 3 array over the string and past its vout end, with the vfb
edge inside the guard ring so that the macro's via onto vfb clears the
plates, and the cell grew to 92.5 x 69.0 um.

65 Detector pair drawn end to end
=================================

ldo_detect's pair was first drawn as dummy, A, B, B, dummy in 2 um fingers,
so a gradient along the row shifted the trip point. It is now a common
centroid of 1 um fingers (dummy, B, B, A, A, B, B, dummy), each pair of
fingers round its shared drain, with the end dummies wholly on tail. The
cell still passes DRC and LVS, and its trip point reads 25.3 to 34.4 mV. The
pfet loads and copies and the nfet mirrors stay one device to a ring.
