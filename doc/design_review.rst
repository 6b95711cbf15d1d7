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
by reading the finished model bench against the plan. R17 to R26 come from
the review of the first release and of the second revision (Design review of
the architecture, last section); R21 and R25 are covered by the macro and
its own configuration. M2 to M6 and N1 come from the same review and
are mended by the model revision and the noise bench, which change no
block of the regulator. The
start-up sensing the reference and the gate hold changed the architecture,
so their first cut was reviewed by a reviewer who had no part in it, who
simulated a scratch copy of the schematic before ldo_bias was drawn (B1 to
B5). One claim of the plan
was found false while building: a start-up pull-up of 30 to 100 um length
does not fit the kit's models, whose pfet_01v8 bins end at L = 20.2 um, so
the pull-up is a stack of four 20 um devices (design note 27). X1 to X8 come
from the review of the second revision (Design review of the architecture,
last section) and are taken up by the lead capacitor and the output
discharge of the third revision. The discharge changed the architecture,
so its plan was reviewed by a reviewer who had no part in it, who read it
against the specification and ran eleven scratch simulations of it before
the cells were drawn (D1 to D10). D1 to D4 led to the removal of the gate
pull-up. The last
column names the test or run that covers each finding, or the open item in
``signoff/pending`` that stands in until the part exists. Figures without a
revision come from the clean-clone ``make check`` run of 2026-12-25 at
revision f319a25, and those of the macro (R21, R25, B5) from the clean-clone
``make check`` run of 2026-12-25 at revision 5cb5722, and those of M1 to
M6 and of the Miller fault from the clean-clone ``make check`` run of
2026-12-25 at revision c5eb33c.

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
       the predicted 3-sigma offset. The rows run on the six extracted
       cells (1.3915 to 1.4103 V).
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
       slew-limited estimate. The boost draws from vaux, and the own
       ``bias_idle`` row holds the current of vaux in regulation at
       0.0045 to 0.037 uA at the four corners, where the boost would add
       at least 1.2 uA.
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
       reference no longer settles and undershoots 196.6 mV against the
       model's 156.5 mV at tt, an error of 20.41% against 20%, a thin
       margin (21.41% at revision 5cb5722, 455.1 mV and 65.9% at revision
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
       six drawn cells, mismatch included. The routes between the cells
       come only with the macro.
     - ``vout_low``, ``vout_high`` and ``phase_margin`` rows on the
       extracted cells (1.3915 V, 1.4103 V and 51.9 deg worst).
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
     - ``undershoot`` row at the four corners on the extracted cells
       (176.1 mV worst); own ``sense_margin`` row for the second loop
       (21.3 dB worst).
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
       extracted core (175.9 mV worst at revision 6bb0cd2; 176.1 mV on the
       six extracted cells).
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
       schematic', and ldo_bias and ldo_enable were schematic, so extracted
       figures would have been mislabelled.
     - low
     - ldo_bias and ldo_enable are drawn, so every locked row runs on the
       six extracted cells and signoff prints 'extracted'. The mark is gone.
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
     - LVS of ldo_ota and ldo_pass; every row on the extracted cells.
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
     - ``model_undershoot`` row (1.38% at tt) and the Miller fault
       (20.41%).
   * - R17
     - A low pulse of 10 to 50 ns on en empties vbn, but not the 100 pF on
       vout, and the start-up pull-up had its gate on vout. The reference
       stayed off for 0.27 ms at tt, 2.1 ms at ff_hot_1v7 and up to 4.8 ms
       at ss_cold, with vout drifting at 1.1 to 1.35 V.
     - high
     - The start-up senses the reference. A stack of four pfets with their
       gates on vbn pulls up whenever vbn is low, and su_pd, a copy of the
       reference diode, overrides it once the reference runs (design
       notes 26 to 28).
     - Own ``enable_glitch`` row (10, 20 and 50 ns at the four corners,
       26.6 us worst against 50 us); ``bias_start_mismatch`` row (30
       samples, 1.55 uA worst); own ``bias_idle`` row for the stack's
       static current (0.037 uA worst).
   * - R18
     - At no load on the 10 us supply ramp the output peaked at 1.547 V at
       ff_hot and 1.529 V on a 1 us ramp, because the pass gate sat near
       0 V until the reference woke and vout followed vin.
     - medium
     - The pass gate is held at vaux by mh until the reference runs
       (design note 29). The peak that remains is the loop's overshoot at
       the end of the slew (design note 30, finding B1).
     - Own ``startup_peak`` row (10 us ramp with en rising with the supply
       and 30 us late, 1 us ramp, four corners), which still misses at
       1.4359 to 1.4610 V (finding B1), and ``startup`` row (42.9 us
       worst).
   * - R19
     - Magic's sky130A extraction counts metal4 over a MIM top plate as
       coupling to metal3, about 36 fF a 20 by 20 um unit that the top
       plate shields in silicon, so the Miller array read 4% high and the
       kick capacitors about 72 fF high.
     - medium
     - Every MIM unit is drawn with the generator's contact coverage at
       ``ccov 5`` (design note 33). The pending miller_pf row and the
       schematic stand-in configuration of ldo_cc are gone.
     - ``miller_pf`` row of ldo_cc's configuration (7.21 to 9.19 pF
       against 6.76 to 9.40 pF); ``phase_margin`` row on the extracted
       cells (51.9 deg).
   * - R20
     - ldo_pass had no substrate tap, so if vin collapses while the 100 pF
       holds vout, the p+ drains forward-bias into the n-well and inject
       into an untied substrate.
     - medium
     - A p-tap ring on vss around the pass n-well, with vss a port of
       ldo_pass.
     - DRC and LVS of ldo_pass in its configuration.
   * - R21
     - Nothing was assembled: the routes between the cells (gate, vfb,
       isense, vbn and vout) existed nowhere, their capacitance was in no
       simulation, and there was no DRC, LVS or LEF of the whole.
     - high
     - layout/ldo.tcl places the six leaves and joins them by hand-drawn
       routes, with a p-tap strip between the output stage and the
       reference row. Its configuration runs DRC in both decks, LVS of the
       flattened macro against the hierarchical netlist, pex, the LEF check
       and one row on the fully extracted macro.
     - ``signoff run`` of signoff/ldo_macro.toml: DRC, LVS and LEF pass,
       1252.6 fF of wiring (1136.6 fF in the six leaves alone), undershoot
       154.98, 155.42 and 176.74 mV at tt, ss_cold and ff_hot_1v7 against
       154.34, 154.81 and 176.08 mV of the locked row, with the leaves
       joined by the SPICE levels. The planted via from vfb to vref
       (tests/faults/macro_vfb_to_vref.patch) fails LVS.
   * - R22
     - layout/ldo_ota.tcl carried about 30 placement offsets copied from the
       generator's output.
     - low
     - The offsets are derived from the generator's parameters (finger
       width, pitch, tap and contact sizes), in layout/draw.tcl, which
       ldo_bias and ldo_ota share.
     - LVS of ldo_ota in its configuration.
   * - R23
     - Once ldo_bias is drawn, probes that name its devices fail, because
       extraction renumbers them, and a gate hold placed elsewhere would not
       show in ldo_bias's supply.
     - high
     - The start-up, the slew boost and the gate hold draw from their own
       pin vaux, joined to vin in ldo_amp. The idle bench meters vaux and
       names no device.
     - Own ``bias_idle`` row at the four corners on the drawn cells
       (0.0045 to 0.037 uA).
   * - R24
     - The start-up fault patched the schematic and rebuilt only the
       netlists, so once ldo_bias is drawn bias_start would simulate the
       unpatched extraction. A vss port on ldo_pass moves the Miller
       patch's context.
     - high
     - The start-up fault disconnects the stack in layout/ldo_bias.tcl and
       in the schematic together and is built with ``make netlist
       layout``. The Miller patch was regenerated after the port changes.
     - The two ``[[fault]]`` entries of the top configuration, which must
       fail ``spec:bias_start`` and ``spec:model_undershoot``; both were
       caught (8.1e-06 uA and 20.41%).
   * - R25
     - A phase margin cannot be measured on the macro, because signoff
       extracts it flat and no deck can cut vfb inside it.
     - medium
     - The macro's row is the undershoot, on a plain deck that instantiates
       ldo. The loop rows stay on the leaves, with the vfb pole placed by
       hand below.
     - pex of the macro gives 52.3 fF of wiring on vfb, of which the route
       adds 3.1 fF to the 49.2 fF inside ldo_ota and ldo_divider. The
       divider's Thevenin resistance is 125 kOhm in parallel with 225 kOhm,
       80.4 kOhm at tt and 92.4 kOhm with the resistors high (15% up, as the
       divider current of the sizing report falls from 4.00 to 3.48 uA). The
       wiring alone puts the pole at 32.9 MHz, 400 times the highest
       unity-gain frequency (79 kHz, ff_hot), a phase lag of 0.14 deg. The
       route's share moves it by under 0.01 deg. The pair's gate
       capacitance, which lowers the pole further, is already in the
       leaf-level loop rows.
   * - R26
     - A gate hold whose control node powers up at the released level and
       is raised only by a sub-0.1 uA pull-up engages too late on a 1 us
       ramp.
     - medium
     - hb starts at vss through its MIM on any ramp, mhd holds it there
       while the start-up fires, and mhc, a copy of the reference branch,
       releases it.
     - Own ``startup_peak`` row on the 1 us ramp at the four corners.
   * - B1
     - With the gate held, the output still peaks at 1.4359 to 1.4610 V
       after enable, against the 1.442 V of the startup_peak row. The
       mirror node is cut off while vout slews, and the loop overshoots
       when vfb reaches vref. Removing the slew boost is no cure, because
       ss_cold then needs 58.4 us to start.
     - high
     - Three attempts are recorded in design notes 29 and 30 (hold alone,
       soft start on vref with 2 pF and with 4 pF).
     - Own ``startup_peak`` row, listed in ``signoff/pending`` with its best
       figure while it is missed.
   * - B2
     - A 2 us dropout of the whole supply leaves vbn charged, the hold is
       too weak to take the gate back, and vout peaks at 1.556 V at tt
       (1.457 V at ff_hot) and recovers in 22 us.
     - medium
     - Not built. The specification sets no brown-out case. Discharging vbn
       when vaux collapses is the proposed fix.
     - Open item ``brownout_peak`` in ``signoff/pending``.
   * - B3
     - The fixed wire loads on the undrawn cells' nets would count twice
       once the cells are drawn.
     - low
     - The wire loads were removed when ldo_bias and ldo_enable were drawn.
     - Every row on the extracted cells.
   * - B4
     - The pending start-up budget still gave the figure from before the
       hold.
     - low
     - Restated from the current run.
     - ``budget_startup`` in ``signoff/pending``.
   * - B5
     - The hold device mh sits in ldo_bias, so the pass gate's route runs
       to ldo_bias as well as to ldo_ota and ldo_enable.
     - low
     - Taken into the macro's floorplan. The gate route branches from the
       pass's gate line down the east side to ldo_bias and ldo_enable, about
       180 um, and adds 32 fF to the gate node (206.5 fF of wiring in all,
       beside about 8 pF of Miller capacitance).
     - LVS of the macro; its ``undershoot`` row (176.74 mV worst).
   * - M2
     - The model's DC level and its load and line regulation were wrong
       (1.4052 and 1.4018 V at 0 and 100 uA against 1.4022 and 1.3998 V,
       and 3.5 mV of line regulation where the transistors move under
       0.1 mV), because the offset was read on a ramp, the gain was low and
       the OTA's output conductance was referred to ground.
     - high
     - The offset, tail and g come from 13 DC plateaus at the gate of 5 uA,
       the gain from the move of the balance point at the gate of 104 uA,
       and the output conductance is referred to vin. The bench compares
       four closed-loop plateaus at 1.7 and 1.9 V and 0 and 100 uA.
     - Own ``model_dc`` row at tt (0.055 mV against 1 mV); 0.074 to
       2.977 mV at the other corners (``make model-corners``, datasheet
       section 8.3).
   * - M3
     - The OTA had no mirror-node state, so the model recovered from the
       undershoot three times too fast (1% settling 1.05 us against
       3.29 us).
     - high
     - The mirror node is a state, its capacitance fitted from a 3 mV step
       of vfb, and the kick's pull-up follows the mirror current.
     - Own ``model_settling`` row at tt (15.71% against 25%); 2.0 to 17.7%
       at the other corners.
   * - M4
     - The kick's rest was read with vout at 1.25 V, where the pair is fully
       unbalanced.
     - medium
     - The kick's rest and the pull-up's law are read on the plateaus where
       the pair balances.
     - ``model_settling`` and ``model_dc`` rows.
   * - M5
     - Dropout used an assumed triode voltage, and the fixed 1 ns step was
       unstable in deep triode.
     - medium
     - The pass device's triode factor is fitted from benches/pass_dropout.sp
       at 1.2 V, and the OTA's floor, which follows vfb, from two DC sweeps.
       The step is controlled by its error, so deep triode stays stable.
     - Own ``model_dropout`` row at tt (3.33 mV against 10 mV); the dropout
       case of model/ldo_tb.sv (1.1397 against 1.1434 V, steady within
       1 mV).
   * - M6
     - The fit could fail silently, a NaN on an input poisoned the run, en =
       x read as low, a sourcing load drove vout to 6.1 V, there were no
       corner sets, and a 100 us run took 4.6 s.
     - medium
     - Bounds, search limits and fit errors stop the bench; NaN inputs are
       held out and reported, en = x is an error that holds the regulator
       off, the body diode clamps vout, ``make model-corners`` writes
       model/corners, and the step grows to 50 ns while nothing moves.
     - tests/model (bounds, search limits, NaN); model/ldo_tb.sv (NaN,
       en = x, sourcing load, steps over 30 us of steady load); the step
       testbench takes 1.03 s.
   * - N1
     - The kit's res_xhigh_po body makes no noise in ngspice, so a .noise
       run leaves out the divider's and the bias string's thermal noise.
     - low
     - benches/noise.sp puts each body's thermal noise back from the
       operating point and checks that every restored resistor's heads
       appear in the noise summary. The figure is stated as an estimate.
     - Datasheet section 7.1 (52.4 uV rms at tt, 10 uA, 10 Hz to 100 kHz,
       against 49.9 uV as the kit models it); tests/noise on a toy divider.

   * - X1
     - A load release from 100 to 1 uA overshoots 144 to 167 mV, because the
       pass device only sources.
     - medium
     - ldo_discharge sinks current from vout above a trip of about 2% (own
       detector, ldo_detect). It holds a pushed current, but it acts too
       slowly to cut the release overshoot (design notes 52 to 54).
     - Own rows ``release_overshoot`` (pending, 139.3 to 161.3 mV at dd973d0) and
       ``release_settling`` (6.7 to 8.7 us against 20 us), four corners.
   * - X2
     - A supply step of 0.2 V in 1 us lifts vout 154 to 173 mV at 100 uA.
     - medium
     - As X1; the pass device sources milliamperes once its gate falls
       behind vin, which no sink of the budget holds.
     - Own row ``line_up`` at 10 and 100 uA (pending, 128.6 to 164.0 mV at dd973d0).
   * - X3
     - After a dip of vin to 1.2 V, vout returns with a peak of up to
       1.641 V.
     - medium
     - As X1. The brown-out bench loads vout with a resistor (D7).
     - Own rows ``brownout_peak`` (pending, 1.3995 to 1.6912 V at dd973d0)
       and ``brownout_settling``, dips
       to 1.2 V for 20 us and to 0 V for 2 us, 0 and 100 uA, four corners.
   * - X4
     - The start-up peak misses the project's 1.442 V at 1.436 to 1.461 V.
     - medium
     - Lead capacitor of twelve MIM units from vout to vfb, its zero 1.94 to
       2.10 times the crossover at every corner (sizing report section 3).
     - ``startup_peak`` row, four corners, 1 and 10 us ramps, en with the
       supply and 30 us late (1.4112 to 1.4327 V at dd973d0).
   * - X5
     - A step starting from the release overshoot swings 212 to 237 mV from
       its own start.
     - low
     - Follows X1.
     - Not simulated again.
   * - X6
     - At no load with en rising with the supply, vout first rises to about
       0.37 V, falls back to 0.25 V, then rises under the loop.
     - low
     - The sink holds dsense low while vfb is under vref (D8, design note
       55), so it cannot deepen the dip.
     - ``startup_peak`` and ``enable_glitch`` rows; the datasheet's start-up
       curve and its text (section 7).
   * - X7
     - The planted Miller fault is caught at 20.41% against the model row's
       20%.
     - medium
     - With the lead capacitor the slip is no longer caught (0.3%), because
       vfb follows vout above the lead's zero. The case stays in as a
       listed miss, and a second slip, ldo_cc wired to vin, is caught at
       88.2% (design note 59).
     - Both ``[[fault]]`` entries of ldo.toml; ``ldo:faults:miller_to_vfb``
       in signoff/pending.
   * - X8
     - ``make check`` used most of its CPU budget on the slower machine.
     - medium
     - Budget of 7200 CPU s, printed by stage.
     - CPU seconds by stage, printed by ``make check`` (1868.5 s on this
       host at dd973d0; the slower host was not run).
   * - D1
     - With a detector offset of 30 mV the gate pull-up took over regulation
       and oscillated (32 mV peak to peak at tt), and 2 of 12 mismatch
       samples fired it at +1%.
     - high
     - Gate pull-up removed; detector mirrors lengthened to 2/2 um (trip
       spread estimated at 6.4 mV sigma at vfb, sizing report section 7).
     - ``discharge_idle`` row (at most 10 nA at +1%, four corners); 18
       mismatch seeds at +1% in scratch kept dsense under 0.07 V.
   * - D2
     - The pull-up left vout 54 mV under its target after a release.
     - high
     - Gate pull-up removed.
     - ``release_settling`` row.
   * - D3
     - A load step 5 us after a release fell to 1.188 V at tt.
     - high
     - Gate pull-up removed.
     - Not simulated again.
   * - D4
     - The sink did no work in the transients, and the loop bench measured
       only the sink.
     - medium
     - The sink is the only discharge path left, so its bench measures the
       whole discharge loop. Its transient weakness is recorded against the
       excursion rows.
     - ``discharge_margin`` row (63.5 to 90.4 deg at 2, 10 and 50 uA, four
       corners, at dd973d0).
   * - D5
     - The pull-up's node h sat near 1 V in regulation at ff_hot.
     - medium
     - Gate pull-up removed (design note 56).
     - None needed.
   * - D6
     - The 0 V dip peaked 18 mV under 1.5 V at tt and was missing from the
       plan's table.
     - medium
     - Both dips run at four corners.
     - ``brownout_peak`` row.
   * - D7
     - The ideal 100 uA current load drove vout to -0.74 V in the 0 V dip.
     - medium
     - The brown-out bench loads vout with a resistor that draws iload at
       1.4 V.
     - ``brownout_peak`` and ``brownout_settling`` rows.
   * - D8
     - The enable hold of the discharge was not in the scratch netlist.
     - medium
     - ldo_discharge holds dsense low from onb.
     - ``enable_glitch`` and ``startup_peak`` rows.
   * - D9
     - The lead capacitor's rule was looser than the plan's 1.5 to 2 times
       the crossover.
     - low
     - Sized for a zero at least 1.9 times the crossover at every corner.
     - Sizing report section 3; ``loop`` rows.
   * - D10
     - The clamp sits at its own threshold in regulation.
     - low
     - Kept: dsense is held low by the detector's own copy in regulation,
       and the clamp acts while vfb is under vref, as at start-up.
     - ``discharge_idle`` row.
