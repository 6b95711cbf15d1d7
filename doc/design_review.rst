================================
novrail_ldo design review table
================================

The plan was reviewed before design work by reading it against the
specification and working concrete cases through it by hand. The findings
below were fixed in the plan before any cell was drawn. A later case found by
reading the plan against the specification is entered as S1. The last column
names the test or run that covers each finding, or the open item in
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
       the predicted 3-sigma offset. Extracted figures are open
       (``extracted_vout_low``, ``extracted_vout_high``).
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
       corner. The planted start-up fault is open (``fault_bias_start``).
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
     - Open (``ldo:spec:model_undershoot``, ``model_bench``,
       ``fault_miller_vfb``).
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
     - The dc and loop benches will run on ldo with the extracted netlists
       of the four drawn cells, mismatch included.
     - Open (``extracted_vout_low``, ``extracted_vout_high``,
       ``extracted_phase_margin``) until the cells are drawn.
