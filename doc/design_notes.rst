==============================
novrail_ldo design notes
==============================

Each note records a failure met while the first cut was built, with its cause
and the fix. Figures are from the schematic.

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
