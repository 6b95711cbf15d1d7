================================
novrail_ldo design review table
================================

The plan was reviewed before design work by reading it against the
specification and working concrete cases through it by hand. The findings
R1 to R8 were fixed in the plan before any cell was drawn. A later case found
by reading the plan against the specification is entered as S1. The first
cut was then read as a designer would and run at crossings outside its three
corners, and the plan for the corners, the layout and the model was reviewed
again (R9 to R16). The fast path that mends R9 changed the loop, so it was
reviewed on its own before it was built, by a reviewer who had no part in it
and who simulated a scratch copy of the prototype (A1 to A5). M1 was found
by reading the finished model bench against the plan. The last
column names the test or run that covers each finding, or the open item in
``signoff/pending`` that stands in until the part exists.

1 Findings
==========

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 27 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pass device sized from dropout alone sits in strong inversion at
       104 uA and needs over 200 mV of gate swing from 5 to 104 uA, so the
       undershoot misses 200 mV.
     - high
     - The pass device is sized for gm/ID 16 at 104 uA at ss_cold, and its
       gate capacitance is counted in the coupling and the output pole.
     - ``undershoot`` row at every corner (step bench); the sizing report
       prints the swing per corner.
   * - R2
     - The offset budget left out the square root of two of a pair and the
       mirror's share, and small devices gave up to 56 mV at the output
       against a 42 mV window.
     - high
     - Pair of 40 um2 a device, mirror of 150 um2 or more, pair at gm/ID 10
       or more with a tail of 1 uA or less.
     - ``vout_low`` and ``vout_high`` rows, 30 fixed-seed samples at each
       corner and both supplies; the sizing report prints gm_mirror/gm1 and
       the predicted 3-sigma offset. Since the core is drawn the rows run
       on its extracted netlists (1.3928 to 1.4099 V in the clean-clone
       ``make check`` run of 2026-12-25).
   * - R3
     - A strong-inversion pair needs about 0.79 V of VGS at ss_cold, which
       leaves under 0.1 V across the tail at the 0.9 V common mode.
     - high
     - Same bound as R2, so the pair runs in weak or moderate inversion.
     - dc bench at ss_cold (``vout_low``, ``vout_high``); the sizing report
       prints the tail's VDS per corner.
   * - R4
     - The unity-gain frequency spreads 1.7 to 1 over the corners, so a loop
       set at ff_hot leaves ss_cold with under 33 dB of PSRR.
     - medium
     - Unity-gain bounds per corner (45 kHz or more at ss_cold, 85 kHz or
       less at ff_hot) set the Miller array in the sizing script.
     - loop bench prints ``ugf_khz`` at every corner; ``psrr`` row at every
       corner.
   * - R5
     - A bias bench that starts on the supply ramp cannot see a missing
       start-up device, because the ramp itself starts the reference.
     - high
     - The bias bench holds en low through the ramp and asserts it with vin
       steady, and the start-up rows also run with en 30 us late.
     - ``bias_start`` row and ``startup`` row with ``en_delay`` at every
       corner. The planted start-up fault (tests/faults/bias_no_startup.patch)
       fails ``bias_start`` in every ``make check`` run.
   * - R6
     - Start-up is slew-limited at Cc over the tail current and takes 38 to
       41 us of the 50 us at ss_cold.
     - medium
     - A slew boost in ldo_bias adds twice the reference current to vbn
       while vout is more than about 0.9 V below vin, and is off in
       regulation.
     - ``startup`` row at every corner; the sizing report prints the
       slew-limited estimate. The boost is shown off by the iq bench at tt
       and the loop bench at ff_hot, in the ``make check`` run of
       2026-12-25. The iq of 5.76 uA is the divider, the two reference
       branches and the tail of the sizing report (5.73 uA) within
       0.03 uA, where the boost would add at least 1.2 uA. The loop gives
       79.4 kHz at ff_hot against the 80.8 kHz of the sizing model with the
       boost off, where the boost would raise the tail, and with it the
       unity-gain frequency, several times.
   * - R7
     - A model bench fitted and compared on the OTA, pass device and Miller
       capacitor alone cannot move under the planted Miller fault.
     - high
     - Fit from the leaf cells with ldo_bias feeding vbn and ldo_divider
       closing the loop; the reference is the whole ldo through the step.
     - ``model_undershoot`` row (the model bench fits from ldo_bias,
       ldo_enable, ldo_ota, ldo_pass, ldo_cc and ldo_divider, with vout held
       by the bench, and compares with the step bench on the whole ldo);
       the planted fault tests/faults/miller_to_vfb.patch, under which the
       reference undershoots 455.1 mV against the model's 155.0 mV at tt,
       an error of 65.9% (the ``make check`` run of 2026-12-25 at revision
       6bb0cd2).
   * - R8
     - The CI time held only on 8 cores.
     - medium
     - Budget in CPU seconds, under 3600 for all of ``make check``.
     - ``make check`` prints the CPU seconds of each stage.
   * - S1
     - Output accuracy and phase margin are bound on the extracted core,
       but kind models judges them on the schematic, where layout
       capacitance on the mirror gate, vfb and the pass gate is missing.
     - high
     - The dc and loop benches run on ldo with the extracted netlists of the
       four drawn cells, mismatch included.
     - ``vout_low``, ``vout_high`` and ``phase_margin`` rows on the extracted
       core (1.3928 V, 1.4099 V and 52.9 deg worst in the clean-clone
       ``make check`` run of 2026-12-25).
   * - R9
     - At 85 C with the resistors and capacitors high the divider's minimum
       load falls to 3.5 uA, the pass gate swings 210 mV from 4.5 to
       103.5 uA, and the Miller capacitor carries the gate with vout while
       the 0.6 uA tail cannot move it. The first cut's undershoot was
       203.3 mV at ff_hot_1v7 against 200 mV.
     - high
     - A fourth locked corner, ff_hot_1v7. A replica of the pass device
       (3 of its 5 um fingers) drives a sense node, and a capacitor from
       that node kicks a share of the OTA tail while the pass gate falls
       (design notes 10 to 13, section 1.1 of the README). Sized by the
       sizing script (section 5 of its report).
     - ``undershoot`` row at the four corners on the extracted core; own
       ``sense_margin`` row for the second loop.
   * - R10
     - The slew boost and the start-up branch were shown off in regulation
       only by inference from the quiescent current and the unity-gain
       frequency.
     - medium
     - The idle bench prints the supply current of ldo_bias in regulation
       beside its two reference branches at every corner.
     - Own ``bias_idle`` row at the four corners.
   * - R11
     - The six schematics were typed out by a script and held equal to it,
       and opened in xschem each was a scatter of devices with a label on
       every pin.
     - medium
     - The six cells are redrawn by hand as wired schematics in the
       customary arrangement and are the sources. The generator and its
       equality test are gone. The resistors use the kit's sized symbol
       res_xhigh_po_2p85, the device that Magic extracts.
     - ``sizes-schematic`` test against the sizing report; LVS of the four
       drawn cells.
   * - R12
     - A higher minimum load alone needs about 10 uA of divider current for
       165 mV, which breaks the quiescent limit, and the only reference
       falls with the resistor as the divider does.
     - medium
     - Not used as a fix. The divider stays at 4 uA.
     - ``iq`` row; ``undershoot`` row.
   * - R13
     - A model integrated with a step set against the no-load pole near
       100 kHz diverges or rings at full load, where the output pole is near
       3 MHz (55 ns).
     - medium
     - Fixed step of 1 ns with Heun's method; a known answer at 55 ns and a
       run at half the step.
     - model/ldo_tb.sv, run by ``make model`` in ``make check``: the RC
       known answer lies within 0.03 mV at four times, and halving the step
       moves the undershoot by 0.001%.
   * - R14
     - A pending undershoot row excuses the row at every corner, so a
       regression at the corners where it is met would not fail CI.
     - medium
     - An own row with the same figure and limit at tt, ss_cold and ff_hot
       while the locked row is pending.
     - Own ``undershoot_held`` row while the fix was built. It was removed
       when the locked ``undershoot`` row passed at all four corners on the
       extracted core (175.9 mV worst).
   * - R15
     - A fast path in ldo_bias or ldo_enable would be judged from the
       schematic, and a second loop that never crosses vfb is not seen by
       the loop bench.
     - medium
     - The replica sits in ldo_pass and the kick in ldo_ota, both drawn,
       with the new port isense between them. The sense bench breaks
       isense with Tian's probe while the main loop is closed.
     - Own ``sense_margin`` row at 0, 10 and 100 uA at four corners; LVS of
       ldo_ota and ldo_pass.
   * - R16
     - signoff labels every row whose bench holds an undrawn cell 'on the
       schematic', and ldo_bias and ldo_enable stay schematic, so extracted
       figures would be mislabelled.
     - low
     - The README marks such figures 'extracted core, bias and enable from
       the schematic' and says why.
     - README table of results.
   * - A1
     - A second 1 to 100 uA step 20 us after a step down: the step down
       drives the kick node to -0.38 V at ff_hot_1v7, m6's 20 nA needs over
       80 us to restore it, and the second undershoot is 202.5 mV against
       200 mV (272.8 mV at a 5 us gap, with vout not yet settled).
     - high
     - A clamp, nfet_01v8_lvt W 0.42 um L 2 um from vin with its gate on
       vbn, holds the kick node near 0 V. The same case then gives
       173.4 to 174.0 mV at ff_hot_1v7 on the prototype.
     - Own ``restep`` row (second step 20 us after a step down) at the four
       corners.
   * - A2
     - The undershoot at ff_hot_1v7 is 175.6 mV on the prototype against the
       plan's 165 mV budget, 24 mV from the limit before extraction.
     - medium
     - The budget miss is listed with its figure; the specification's
       200 mV is met.
     - ``undershoot`` row extracted; ``budget_undershoot`` in
       ``signoff/pending``.
   * - A3
     - Start-up at ss_cold with en 30 us late takes 35.7 us on the
       prototype against the plan's 35 us (first cut 33.6 us), because vout
       overshoots and the kick node is pulled down on the way back.
     - low
     - The clamp of A1 gives 35.5 us. The budget miss is listed; the
       specification's 50 us is met.
     - ``startup`` row; ``budget_startup`` in ``signoff/pending``.
   * - A4
     - The quiescent current at tt is 6.12 uA on the prototype, over the
       plan's 5.7 to 6.1 uA, and the 6 uA stretch row that the first cut
       met is missed.
     - low
     - The replica's 0.34 uA at no load buys the undershoot. The stretch
       row gates nothing and is printed as missed.
     - ``iq`` and ``iq_stretch`` rows.
   * - A5
     - The prototype netlist used an ideal capacitor for the kick, had no
       wire loads on isense and kick, and drew the replica as one 15 um
       finger instead of three of the pass device's.
     - low
     - The cells are drawn as described: two cap_mim_m3_1 units, three
       replica fingers, and the extracted layout gives the wiring.
     - LVS of ldo_ota and ldo_pass; every row on the extracted core.
   * - M1
     - The model bench's fit decks hold vout and the pass gate with bench
       sources to read the OTA's output current and the pass law, so the
       loop through ldo_divider is open at the gate during the fit, where
       the plan has the divider closing it. vbn comes from ldo_bias and vfb
       from ldo_divider in both decks, and no source sits on vbn or vfb.
     - low
     - Not changed. The fit decks wire the leaf cells directly and never
       include ldo_amp.spice, so the Miller fault moves only the reference.
       A fit with the loop closed through the divider was not tried.
     - ``model_undershoot`` row (0.97% at tt) and the Miller fault (65.9%),
       both in the ``make check`` run of 2026-12-25 at revision 6bb0cd2.
