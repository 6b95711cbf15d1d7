=====================
novrail_ldo datasheet
=====================

1 Description
=============

novrail_ldo is a capless low-dropout regulator in SKY130 for the always-on
retention domain of an edge-AI processor. It delivers 1.4 V from a 1.7 to
1.9 V supply at 0 to 100 uA, with the domain's 100 pF of decoupling as its
only output capacitor, and draws 6.16 uA at no load.

A five-transistor OTA with an nfet_01v8_lvt pair compares the divided output
with an external 0.9 V reference and drives the gate of a pfet_01v8 pass
device. A cap_mim_m3_1 Miller capacitor from the pass gate to vout makes the
gate node dominant, so the output pole moves up with the load and the phase
margin grows from no load to full load. A replica of three of the pass
device's fingers senses its current, and while the pass gate falls a
capacitor kicks the OTA tail with it, so a load step is answered within a few
hundred nanoseconds. At DC the kick capacitor blocks, and the loop is the
plain OTA at every load. A beta-multiplier reference with start-up and a slew
boost biases the OTA, and the enable input powers the regulator down and
pulls vout to ground.

The transistors are sized by a knowledge-based gm/ID flow in Tcl that ships
with the IP. ldo_ota, ldo_pass, ldo_cc and ldo_divider are drawn in Magic,
and ldo_bias and ldo_enable stay schematic.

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
     -
     - 100 pF
     -
   * - Reference, behind 10 kOhm
     -
     - 0.9 V
     -
   * - Load step edge
     - 100 ns
     -
     -

4 Electrical characteristics
============================

4.1 Basis of the figures
------------------------

Each figure below comes from one ``make check`` run of 2026-12-25 on a clean
clone at revision 6bb0cd2 with an empty HOME, in which ``signoff run`` ran
every configuration whole. A figure is marked by what was simulated:

- extracted core: ldo_ota, ldo_pass, ldo_cc and ldo_divider from their
  extracted layouts (capacitance only), ldo_bias and ldo_enable from their
  schematics with estimated wire loads. signoff's own table calls these rows
  'on the schematic', because a bench holds two cells that are never drawn.
- extracted: one drawn cell alone, from its extracted layout.
- schematic: the cell's schematic alone.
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
     - extracted core
   * - Output after start-up, 0 and 100 uA, en with the supply or 30 us late
     - 1.358 to 1.442 V
     - 1.3995 to 1.4026 V
     - 1.4026 V at ff_hot_1v7, no load
     - extracted core
   * - Lowest output over 0, 10 and 100 uA, mean - 3 sigma of 30 mismatch
       samples, 1.7 and 1.9 V
     - at least 1.358 V
     - 1.3928 V
     - ss_cold, 1.7 V
     - extracted core
   * - Highest output over load, mean + 3 sigma of 30 samples
     - at most 1.442 V
     - 1.4099 V
     - ff_hot, 1.7 V
     - extracted core
   * - Quiescent current, no load, 1.8 V, 27 C
     - at most 10 uA
     - 6.16 uA
     - tt
     - extracted core
   * - Phase margin at 0, 10 and 100 uA
     - at least 45 deg
     - 52.9 deg
     - ff_hot, no load
     - extracted core
   * - Undershoot, 1 to 100 uA in 100 ns
     - at most 200 mV
     - 175.9 mV
     - ff_hot_1v7
     - extracted core
   * - Settling to 1% after the step
     - at most 20 us
     - 4.26 us
     - ff_hot_1v7
     - extracted core
   * - Time to 1% after enable, 10 us supply ramp, 0 and 100 uA, en with the
       supply or 30 us late
     - at most 50 us
     - 38.0 us
     - ss_cold, no load, en 30 us late
     - extracted core
   * - Reference current 20 us after enable, supply steady
     - at least 0.05 uA
     - 3.01 uA
     - ss_cold
     - extracted core
   * - Supply rejection at 1 kHz, 10 uA
     - at least 30 dB
     - 34.0 dB
     - ss_cold
     - extracted core
   * - Model undershoot against the extracted core
     - at most 20%
     - 0.97%
     - tt (155.0 mV against 153.5 mV)
     - model against extracted core

The two stretch rows gate nothing and are both missed. The quiescent current
is 6.16 uA at tt against 6 uA, because the replica draws 0.34 uA at no load,
and the undershoot is 175.9 mV at ff_hot_1v7 against 150 mV.

4.3 Rows of the project
-----------------------

The project adds rows of its own, run in the same configuration.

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
     - 2.95 uA
     - ss_cold, sample 27
     - extracted core
   * - Undershoot for a second step, 20 us after a step down
     - at most 200 mV
     - 176.3 mV
     - ff_hot_1v7
     - extracted core
   * - Settling after the second step
     - at most 20 us
     - 4.26 us
     - ff_hot_1v7
     - extracted core
   * - Gain margin of the replica loop at every frequency, 0, 10 and 100 uA
     - at least 10 dB
     - 21.6 dB
     - ff_hot, 10 uA
     - extracted core
   * - Supply current of ldo_bias beyond its reference branches, in
       regulation
     - -0.01 to 0.1 uA
     - 0.27 nA
     - ff_hot
     - extracted core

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
alone moved). Every row held. The largest undershoot among them is 177.6 mV
at ss, 85 C, 1.7 V with the passives high, from ``make crossings`` on
2026-12-25 (novrail_ldo corner crossings).

6 Drawn cells
=============

Each drawn cell has a configuration of its own, with DRC, LVS, extraction and
one row on the cell alone at tt, ss_cold and ff_hot, from the same
``make check`` run.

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
     - 429 um2
     - Pass current at dropout, vout 1.4 V, gate at 0.5 V
     - at least 104 uA
     - 519 uA, ss_cold
   * - ldo_cc
     - 0 errors
     - match
     - 5351 um2
     - Miller capacitance
     - 6.76 to 9.40 pF
     - 9.51 pF, ss_cold (open, section 10)
   * - ldo_divider
     - 0 errors
     - match
     - 2599 um2
     - Feedback ratio vfb/vout
     - 0.6410 to 0.6447
     - 0.64294

The input pair of ldo_ota is a common centroid (ABBA over BAAB) with
dummies, the mirror is interdigitated, the replica sits in the middle of the
pass array, the divider interleaves its 5 upper and 9 lower units with a
dummy at each end, and the MIM array keeps its bottom plates on vout.

.. figure:: plots/layout.png

   Drawn cells at one scale (``make plots`` on 2026-12-25).

7 Typical curves
================

The curves come from ``make plots`` on 2026-12-25, which ran each bench again
through ``signoff sim`` on the extracted core and wrote its waveforms.

.. figure:: plots/step.png

   Load step from 1 to 100 uA in 100 ns at ff_hot_1v7, the worst corner, with
   the model of section 8 over the transistors. The undershoot is 175.9 mV on
   the extracted core and 174.3 mV in the model.

.. figure:: plots/startup.png

   Start-up after enable at ss_cold and tt, at 0 and 100 uA, with en rising
   with the supply and 30 us late.

.. figure:: plots/loop.png

   Loop gain and phase at 0, 10 and 100 uA at tt, and at no load at ff_hot,
   where the phase margin is lowest (53 deg at 76 kHz).

.. figure:: plots/psrr.png

   Supply rejection at 10 uA at tt, ss_cold and ff_hot.

.. figure:: plots/output.png

   Output against load at 1.7, 1.8 and 1.9 V, tt. The load regulation is
   2.3 to 2.4 mV from 0 to 100 uA, and the three supplies lie within 0.1 mV.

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
     - Load current drawn from vout. A sink fades out below 50 mV of vout.
   * - en
     - input
     - logic
     - Enable. Anything but 1 counts as low.
   * - vout
     - output
     - real, V
     - Regulated output.

The model integrates its four nodes (pass gate, vout, isense and the kick
node) with Heun's method at a fixed step of 1 ns, which holds the output pole
of about 3 MHz at full load. Each update moves the state over the step that
ends at it. The model does no file I/O.

8.2 Equations
-------------

The model holds the blocks' equations.

- OTA: i = I_tail (tanh(g vd) - g (v_gate - V_gate0) / A), with vd the
  divided output less vref and the offset. Its small-signal gm is g I_tail,
  its output resistance follows from the gain A, and it slews at plus or
  minus its tail current.
- Tail: the rest current, plus the kicked device at KICK_RATIO times the kick
  diode's current, plus the slew boost, which grows exponentially as vout
  falls.
- Pass device: an EKV law, I_S ln^2(1 + exp((v_SG - V_T) / (2 n U_T))), from
  weak to strong inversion, with its output conductance about the fitted
  drain voltage. The replica carries K_REPLICA of it, less where isense comes
  close to vin.
- Sense and kick: the sense diode and the kick diode follow the same law,
  with the coupling capacitor between the two nodes and the clamp as a floor
  on the kick node.
- Gate and vout: the gate capacitance to ground, the Miller capacitance
  (ldo_cc with the pass device's gate-drain capacitance) between gate and
  vout, 100 pF and the load on vout, and the divider's ratio and resistance.
- Enable: with en low the gate is held at vin and vout is pulled down through
  R_PULLDOWN. The OTA runs T_START_NS after en rises.

8.3 Fit and agreement
---------------------

The model bench, a command bench of signoff/ldo.toml, fits every parameter
at the corner that signoff gives it from two runs of the leaf cells. ldo_bias
and ldo_enable feed vbn, ldo_divider gives vfb from vout and the OTA drives
ldo_pass, while the bench holds vout and the pass gate. The first run sweeps
the pass gate for the pass law, the replica and the sense diode. The second
takes the OTA's transfer at two gate voltages, the slew boost, the kick after
a gate step, the capacitances on 40 mV triangles, the divider, the pull-down
and the start-up delay. The bench then runs the step bench on the whole ldo
as its transistor reference and the model through the same step in Icarus.
The model's defaults are the tt fit.

The table gives the model's undershoot against the transistor reference. The
tt row is the make check run; the other two come from ``signoff sim`` runs
of the model bench on 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Model
     - Extracted core
     - Error
     - Run
   * - tt
     - 155.0 mV
     - 153.5 mV
     - 0.97%
     - make check
   * - ss_cold
     - 154.3 mV
     - 152.9 mV
     - 0.90%
     - signoff sim
   * - ff_hot_1v7
     - 174.3 mV
     - 175.9 mV
     - 0.90%
     - signoff sim

After the minimum the model recovers faster than the transistors (section 7,
the step curve). Settling, start-up time and load regulation of the model
were not compared with the transistors. With the Miller capacitor wired to
vfb in place of vout (the planted fault of section 9) the transistor
reference undershoots 455.1 mV, the model stays at 155.0 mV and the error is
65.9%.

The self-checking testbench model/ldo_tb.sv runs in ``make check``. An RC
step with a 55 ns time constant and no loop matches its closed form within
0.03 mV at four times, halving the step moves the undershoot by 0.001%, the
enable sequence settles and pulls down, and no output is NaN or infinite.

9 Verification
==============

The planted faults below are patches that signoff applies to a copy of the
project in the same ``make check`` run. All three were caught.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Fault
     - Must fail
     - Seen
   * - Start-up device of ldo_bias disconnected
     - bias_start
     - caught
   * - Miller capacitor's bottom plate on vfb
     - model_undershoot
     - caught, 65.9%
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

- The temperature coefficient of res_xhigh_po, which its behavioural model
  in ngspice loses. The divider's ratio does not depend on it, but the bias
  current's move with temperature is not seen.
- Noise. ngspice's devices are silent in transient and no .noise run was
  made.
- Antenna and LEF rules, and wire resistance (the extraction is capacitance
  only).
- Mismatch on the step, restep and start-up benches.
- The model's recovery, settling and start-up against the transistors.

The open items of signoff/pending are listed below with their figures.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Item
     - Reason and best figure
   * - ldo_cc Miller row
     - Open with a tool reason. Magic's extraction counts the metal4 over
       every MIM top plate as coupling to the bottom plate, which the top
       plate shields in silicon, so the drawn array reads 9.51 pF at
       ss_cold against 9.40 pF. The schematic reads 9.14 pF there, and
       ldo_cc_schematic.toml holds the row on the schematic in its place.
   * - Phase margin budget
     - 52.9 deg at ff_hot, no load, against the plan's 58 deg. The
       specification's 45 deg is met.
   * - Undershoot budget
     - 175.9 mV at ff_hot_1v7 against the plan's 165 mV. The
       specification's 200 mV is met.
   * - Start-up budget
     - 38.0 us at ss_cold with en 30 us late against the plan's 35 us. The
       specification's 50 us is met.
   * - Quiescent budget
     - 6.16 uA at tt against the plan's 5.7 to 6.1 uA, because the replica
       draws 0.34 uA at no load. The specification's 10 uA is met and the
       6 uA stretch row is missed.
