# novrail_ldo

novrail_ldo is a capless low-dropout regulator in SKY130 for the always-on
retention domain of an edge-AI processor. It makes 1.4 V from a 1.7 to 1.9 V
supply for loads of 0 to 100 uA, with 100 pF of domain decoupling and no other
capacitor, and draws at most 10 uA at no load. A five-transistor OTA with an
nfet_01v8_lvt pair compares the divided output with an external 0.9 V
reference and drives a pfet_01v8 pass device. A cap_mim_m3_1 Miller capacitor
from vout to the pass gate makes the gate node dominant. A replica of three of
the pass device's fingers kicks the OTA tail through a capacitor while the
pass gate falls, so a load step is answered before the Miller capacitor has
carried vout down by the whole gate swing. A beta-multiplier reference with
start-up and slew boost biases the OTA. The start-up senses the reference
itself, so it fires whenever en is high and the reference is off, and until
the reference runs a hold device keeps the pass gate at the supply, so vout
rises under the loop at power-up. The enable input powers the regulator down
and pulls vout to ground.

The transistors are sized by a knowledge-based gm/ID flow in Tcl that ships
with the IP: ngspice sweeps fill lookup tables, and a sizing script calibrates
a two-pole loop model against ngspice before it sets the sizes.

## 1 Block diagram

```
                      vin
       +---------------+-----------------+-------------------+
       |               |                 |                   |
  +----+-----+    +----+-----+      +----+----+         +----+-----+
en| ldo_     |on  | ldo_bias |  vbn | ldo_ota |  gate   | ldo_pass |
--+ enable   +--->+ beta mult+----->+ 5T OTA  +----+--->+ pfet     +---+--> vout
  |          |onb | start-up |      | + kick  |    |    | replica  |   |
  +--+----+--+    | boost    |  vref+ inn     |<---|----+ isense   |   |
     |    |       | hold     |      |         |    |    +----------+   |
     |    |       +----+-----+  --->+         |  +-+------+            |
     |    |            ^            | inp     |  | ldo_cc |            |
     |    |  vout      |            +----+----+  | Miller +------------+
     |    +------------+-----------------|-------+--------+            |
     |      pull-down on vout, pull-up   |  vfb                        |
     |      on gate while disabled       |         +-------------+     |
     |                                   +---------+ ldo_divider +<----+
     |                                   |         | 5 + 9 units |     |
     |                                   |         | lead C      |     |
     |                                   |         +-------------+     |
     |                              +----+-----+  dsense +-----------+ |
     |                        vref->+ ldo_     +-------->+ ldo_      +-+
     |                        vbn-->+ detect   |         | discharge | sink
     |                              +----------+   onb-->+ Miller C  |
    vss                                                  +-----------+
```

ldo_amp also holds ldo_detect, a small comparator of vfb against vref with its
own tail on vbn, and ldo_discharge, an nfet that sinks current from vout with
a Miller capacitor to its gate, dsense, once vfb is about 25 mV above vref.
dsense is a port between the two, so the discharge loop bench breaks it there.
ldo_divider carries the lead capacitor, twelve MIM units from vout to vfb.

ldo_amp holds ldo_enable, ldo_bias, ldo_ota, ldo_pass and ldo_cc. The top
level ldo joins ldo_amp and ldo_divider on vfb, where the main loop closes,
so the loop bench breaks it there. The replica kick closes a second loop on
isense, between ldo_pass and ldo_ota, and the sense bench breaks that one.
The start-up, the slew boost and the gate hold of ldo_bias draw from its own
pin vaux, which ldo_amp joins to vin, so the idle bench can meter them apart
from the reference. The hold acts on the pass gate, a route the diagram leaves
out.

The pins of ldo are the interface of the IP.

| Pin  | Direction | Level         | Function                                       |
|------|-----------|---------------|------------------------------------------------|
| vin  | supply    | 1.7 to 1.9 V  | input supply                                   |
| vss  | ground    | 0 V           | ground and substrate                           |
| en   | input     | CMOS at vin   | high enables, low powers down and pulls vout to ground |
| vref | input     | 0.9 V         | reference, behind its source impedance         |
| vout | output    | 1.4 V         | regulated output, 0 to 100 uA, 100 pF external, the only value simulated |

The leaf cells and their ports are listed below.

| Cell | View | Ports | Contents |
|---|---|---|---|
| ldo_enable | drawn | vin vss en on onb gate vout | enable buffer, output pull-down and pass-gate pull-up while disabled |
| ldo_bias | drawn | vin vss vaux on onb vout gate vbn | beta multiplier (K = 4, res_xhigh_po_2p85), power-down switches, start-up stack sensing vbn, slew boost sensing vout, and the pass-gate hold with its hold node |
| ldo_ota | drawn | vin vss vbn inp inn out isense | lvt pair in a common centroid, pfet mirror, tail, and the kick: sense diode on isense, two MIM units to the kick node, kick diode, kicked tail device, its bias from the mirror and a clamp |
| ldo_pass | drawn | vin vss gate vout isense | 35 fingers of pfet_01v8 and the 3-finger replica in the middle of the array, in a p-tap ring on vss |
| ldo_cc | drawn | top bot | ten cap_mim_m3_1 units, top plates on the gate and bottom plates on vout |
| ldo_divider | drawn | vout vfb vss | 14 res_xhigh_po_2p85 units, 5 above vfb and 9 below, interleaved, with a dummy at each end, and the lead capacitor of twelve cap_mim_m3_1 units over the string, bottom plates on vout |
| ldo_detect | drawn | vin vss vbn vfb vref dsense | overshoot detector: lvt pair 2/2 on vfb and 4/2 on vref, tail from vbn, pfet loads with copies, and a clamp that holds dsense low while vfb is under vref |
| ldo_discharge | drawn | vss onb vout dsense | sink nfet 4/0.5 from vout, three cap_mim_m3_1 units from dsense to vout, and the hold of dsense while en is low |

The eight leaves are assembled as one macro, ldo, by layout/ldo.tcl. ldo_cc and
ldo_pass sit side by side at the top, with vin and vout as 2 um metal3 straps
from the pass to pins on the east edge. ldo_ota lies under ldo_cc, with
ldo_divider beside it, so vfb runs about 23 um under the OTA to the divider
and the gate runs about 52 um from the OTA's output past ldo_cc to the pass.
ldo_bias, ldo_enable, ldo_detect and ldo_discharge form the bottom row, on the
far side from the output, below a p-tap strip on vss. A channel of metal3
tracks joins them to the OTA, and metal4 trunks down the east side bring vin,
vss, gate and vout to it. ldo_discharge reaches vout through the channel and
the trunks, about 80 um from the pass device. The macro measures 291.8 by
187.1 um.

![Floorplan of the macro ldo](doc/plots/macro.png)

### 1.1 Start-up and gate hold

The beta multiplier has a stable state with no current. A stack of four
pfets of 0.42 by 20 um, with their gates on vbn, pulls the reference out of
it whenever vbn is low, and su_pd, a copy of the reference diode, overrides
the stack once the reference runs. In regulation the stack draws a few
nanoamperes from vaux. The pass gate is held at vaux by mh while the hold
node hb is low. hb starts at vss on any supply ramp through its MIM, mhd
keeps it there while the start-up fires, and mhc, a copy of the reference
branch, raises it once the reference runs, so vout rises under the loop
(design notes 26 to 30).

### 1.2 Replica kick

At DC the kick capacitor blocks, so the loop is the plain five-transistor OTA
at every load and the kicked device carries a tenth of the tail from the kick
diode's 15 nA. When the load steps up, the pass gate falls, the replica
current rises from 0.34 uA toward 8 uA, the weak sense diode lifts isense by
about 1 V, and the capacitor pushes a displacement current into the kick node,
which the kick diode and the kicked device share 1 to 4. The tail then grows
for as long as the gate falls. A step down pulls the kick node low; the clamp
from vin, with its gate on vbn, holds it near 0 V so that the next step up
finds the kick ready, and vbn is never loaded. A replica fed to the tail at
DC was tried first and rejected, because that loop is positive feedback with
up to +17.7 dB of gain once vfb is held (design notes 11 to 13 and the design
review table, A1 to A5).

## 2 Results

The figures below were made by `signoff run` on each configuration inside one
`make check` run on a clean clone with an empty HOME on 2026-12-25, at
revision dd973d0. The regulator's rows run at the four corners of the
specification: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, 0 C, resistors and
capacitors high), ff_hot (ff, 1.9 V, 85 C, resistors and capacitors low) and
ff_hot_1v7 (ff, 1.7 V, 85 C, resistors and capacitors high). Each row gives
the worst value over its corners and conditions.

A later clean-clone `make check` run, at 06a7e65 after ldo_detect's pair
was redrawn as a common centroid, exited 0 in 1853.6 CPU s with the same
verdicts. Its figures differ from those below by at most 0.5 mV on the output
rows (1.3909 and 1.4096 V for the 3-sigma rows, 1.6913 V for the brown-out), 0.1 us on the start-up
(41.1 us), 0.2 deg on the discharge loop (63.7 deg) and 0.034 nA on the
sink's idle current (0.037 nA). Every other row reads the same to the
digits given.

All eight cells are drawn, and every row of the regulator runs on their
extracted netlists (capacitance only), which signoff's own table marks
'extracted'. These locked rows hold every leaf extracted alone and joined by
the SPICE levels, so the routes between the leaves are not in them. The
routes are only in the row of the assembled macro below, which is extracted
whole. The model rows compare the SystemVerilog model, fitted at
tt from runs of the leaf cells, with the extracted cells. The datasheet
(novrail_ldo datasheet) holds the same figures with the operating conditions, the
curves and the model.

| Row | Limit | Worst | Basis | Where |
|---|---|---|---|---|
| Regulated output after start-up, typical | 1.358 to 1.442 V | 1.4021 V | extracted | tt |
| Regulated output after start-up, every corner | 1.358 to 1.442 V | 1.3995 to 1.4026 V | extracted | ff_hot_1v7, no load |
| Lowest output over load, mean - 3 sigma, 30 samples | at least 1.358 V | 1.3911 V | extracted | ss_cold, 1.7 V |
| Highest output over load, mean + 3 sigma, 30 samples | at most 1.442 V | 1.4101 V | extracted | ff_hot_1v7, 1.7 V |
| Quiescent current at no load | at most 10 uA | 6.32 uA | extracted | tt |
| Loop phase margin at 0, 10 and 100 uA | at least 45 deg | 58.7 deg | extracted | ff_hot, no load |
| Undershoot for a 1 to 100 uA step | at most 200 mV | 173.4 mV | extracted | ff_hot_1v7 |
| Settling to 1% after the step | at most 20 us | 4.34 us | extracted | ff_hot_1v7 |
| Time to 1% after enable | at most 50 us | 41.0 us | extracted | ss_cold, en with the supply, no load |
| Supply current of ldo_bias 20 us after enable | at least 0.05 uA | 1.60 uA | extracted | ss_cold |
| Supply rejection at 1 kHz, 10 uA | at least 30 dB | 34.3 dB | extracted | ss_cold |
| Model undershoot against the extracted cells | at most 20% | 1.51% (154.72 against 152.42 mV) | model against extracted | tt |

The specification's rows all pass. The stretch rows gate nothing: the
quiescent current misses 6 uA (6.32 uA, the replica draws 0.34 uA at no load and the overshoot detector 0.14 uA)
and the undershoot misses 150 mV. The verdict of signoff/ldo.toml is
SIGNOFF OPEN, not signed off, because the project's own rows
release_overshoot, line_up and brownout_peak below fail and stand in
`signoff/pending`.

The project holds further rows of its own in the same run.

| Row | Limit | Worst | Basis | Where |
|---|---|---|---|---|
| Reference current 20 us after enable, 30 mismatch samples | at least 0.05 uA | 1.55 uA | extracted | ss_cold, sample 19 |
| Undershoot for a second step, 20 us after a step down | at most 200 mV | 173.5 mV | extracted | ff_hot_1v7 |
| Settling after the second step | at most 20 us | 4.34 us | extracted | ff_hot_1v7 |
| Gain margin of the replica loop at every frequency, 0, 10 and 100 uA | at least 10 dB | 21.2 dB | extracted | ff_hot, 10 uA |
| Current from vaux (start-up, slew boost, gate hold) in regulation | -0.01 to 0.1 uA | 0.0045 to 0.037 uA | extracted | ff_hot (0.037 uA), ss_cold (0.0045 uA) |
| Back within 1% after a 10, 20 or 50 ns low pulse on en, no load | at most 50 us | 28.0 us | extracted | ss_cold, 50 ns |
| Output peak after enable, no load, 10 us ramp (en with the supply and 30 us late) and 1 us ramp | at most 1.442 V | 1.4327 V | extracted | tt, 1 us ramp, en 30 us late |
| Output rise for a 100 to 1 uA release, 100 ns edges | at most 100 mV | 161.3 mV, missed | extracted | ff_hot_1v7 |
| Back within 1% after the release | at most 20 us | 8.68 us | extracted | ss_cold |
| Output rise for vin stepping 1.7 to 1.9 V in 1 us, 10 and 100 uA | at most 100 mV | 164.0 mV, missed | extracted | ss_cold, 100 uA |
| Highest output after a dip of vin to 1.2 V for 20 us or to 0 V for 2 us, 0 and 100 uA | at most 1.5 V | 1.6912 V, missed | extracted | ff_hot_1v7, 1.2 V dip, no load |
| Back within 1% after the dip, from the start of the return | at most 50 us | 19.5 us | extracted | ff_hot_1v7, 0 V dip, 100 uA |
| Phase margin of the discharge loop, sink at 2, 10 and 50 uA | at least 45 deg | 63.5 deg | extracted | ff_hot, 2 uA |
| Sink current with vout held 1% above its target | at most 10 nA | 0.071 nA | extracted | ff_hot_1v7 |
| Model output level against the transistors, 0 and 100 uA at 1.7 and 1.9 V | at most 1 mV | 0.25 mV | model against extracted | tt |
| Model 1% settling after the load step against the transistors | at most 25% | 18.0% (2.72 against 3.32 us) | model against extracted | tt |
| Model output level in dropout, 1.2 V and 50 uA, against the transistors | at most 10 mV | 3.40 mV | model against extracted | tt |

The lead capacitor brings the start-up peak to 1.4106 to 1.4322 V at every
corner and the no-load phase margin at ff_hot to 58.8 deg (design note 50).
The release, supply-step and brown-out rows miss after five recorded
attempts (design notes 52 to 54) and stand in `signoff/pending`: the sink of
ldo_discharge holds a sustained excess current, with its own loop margin,
but the detector at 0.1 uA is too slow to act within a release, and a gate
pull-up that was fast enough oscillated with the detector's mismatch
(design review D1 to D3). The planted Miller-to-vfb fault is no longer
caught by the model row, because vfb follows vout above the lead
capacitor's zero; it stays in as a listed miss, and a Miller-to-vin slip
beside it is caught (design note 59).

The model rows hold the model at tt. `make model-corners` at dd973d0 gives
its errors at the other three corners: the undershoot within 2.55%, the
settling within 19.5%, the dropout level within 2.1 mV and the output level
within 0.95 mV. The model's start-up is still not fitted (`model_startup` in
`signoff/pending`).

The datasheet also gives a figure that no row holds: the output noise at
10 uA and tt, 46.7 uV rms from 10 Hz to 100 kHz as the kit models it and
48.9 uV rms with the poly resistor bodies' thermal noise put back, an
estimate (the noise run of `make plots` at d966d66).

Each drawn cell has a configuration of its own, with DRC, LVS, extraction and
one row on that cell alone at tt, ss_cold and ff_hot. All eight are signed
off (SIGNOFF PASS). ldo_divider and ldo_discharge are from the run at
dd973d0, and ldo_detect from `signoff run signoff/ldo_detect.toml` after its
pair was redrawn as a common centroid at f627573. The
other five are from the run at f319a25, whose cells did not change.

| Cell | DRC | LVS | Area | Wiring | Row | Limit | Worst | Basis |
|---|---|---|---|---|---|---|---|---|
| ldo_enable | 0 errors | match | 370 um2 | 29.6 fF | output pull-down on-resistance | at most 2.1 kOhm | 1.25 kOhm at ff_hot | extracted |
| ldo_bias | 0 errors | match | 5756 um2 | 325.8 fF | reference current against the sizing report's figure at the corner | 0.85 to 1.15 | 1.065 at ff_hot | extracted |
| ldo_ota | 0 errors | match | 7379 um2 | 494.9 fF | OTA gain on the pass gate | at least 40 dB | 41.4 dB at ss_cold | extracted |
| ldo_pass | 0 errors | match | 434 um2 | 94.0 fF | pass current at dropout, gate at 0.5 V | at least 104 uA | 519 uA at ss_cold | extracted |
| ldo_cc | 0 errors | match | 5351 um2 | 148.6 fF | Miller capacitance | 6.76 to 9.40 pF | 9.19 pF at ss_cold (7.21 pF at ff_hot) | extracted |
| ldo_divider | 0 errors | match | 6381 um2 | 212.5 fF | feedback ratio | 0.6410 to 0.6447 | 0.64294 | extracted |
| ldo_detect | 0 errors | match | 1598 um2 | 123.9 fF | input above vref at which dsense crosses half the supply | 9 to 40 mV | 25.3 to 34.4 mV, 34.4 at ff_hot | extracted |
| ldo_discharge | 0 errors | match | 2639 um2 | 63.4 fF | sink current at vout 1.5 V, dsense 0.9 V | at least 50 uA | 67.4 uA at ss_cold | extracted |

The assembled macro has its own configuration, signoff/ldo_macro.toml, with
DRC in the kit's KLayout deck and in Magic's full rules, LVS of the flattened
macro against ldo, ldo_amp and the eight leaves, extraction, the LEF check and
one row on the macro extracted whole: the undershoot of the step bench, whose
deck instantiates ldo directly, at tt, ss_cold and ff_hot_1v7. Its figures
come from the clean-clone `make check` run of 2026-12-25 at revision
dd973d0, and its verdict there was SIGNOFF PASS. The macro's area is 54,591
um2 (291.8 by 187.1 um) and its wiring 1742.7 fF. The net table below is
from the run at 5cb5722, before the lead capacitor and the two new cells,
when the macro's wiring was 1252.6 fF against 1136.6 fF inside the six
leaves alone.

| Corner | Undershoot, macro extracted whole | Undershoot, leaves joined by the SPICE levels |
|---|---|---|
| tt | 153.42 mV | 152.42 mV |
| ss_cold | 154.94 mV | 153.85 mV |
| ff_hot_1v7 | 174.59 mV | 173.36 mV |

The leaf-level figures are those of the locked undershoot row in the same
run. The routes add the following wiring
capacitance to the nets between the leaves, summed over every capacitor of
the pex netlist on the net.

| Net | Macro | Inside the leaves | Routes |
|---|---|---|---|
| gate | 206.5 fF | 174.5 fF | 32.0 fF |
| vfb | 52.3 fF | 49.2 fF | 3.1 fF |
| vout | 215.2 fF | 186.2 fF | 29.0 fF |
| isense | 55.6 fF | 47.5 fF | 8.1 fF |

A phase margin cannot be measured on the macro, because no deck can cut vfb
inside a flat extraction. The 3 fF of the vfb route moves the vfb pole, near
33 MHz with the resistors high, by under 0.01 deg at the loop's unity-gain
frequency, so the leaf-level loop rows stand (design review table, R25).

The shortest bench of each block also ran at the 26 crossings of process,
temperature, supply and passive corner that lie outside the five corners
(`make crossings` on 2026-12-25 at revision f7fbc5c; its table is novrail_ldo
corner crossings). All 234 figures were met and its verdict was SIGNOFF
PASS, with all eight cells from their extracted layouts. Worst among them:
undershoot 176.6 mV (ss, 85 C, 1.7 V, passives high), phase margin 58.7 deg
(ff, 85 C, 1.9 V, passives low), PSRR 34.3 dB and start-up 34.5 us (both
ss, 0 C, 1.7 V, passives high). The start-up peak
and the glitch, idle and mismatch rows are not among the crossing benches.

The clean-clone `make check` run at dd973d0 took the following CPU seconds
(user plus system, so the figures hold on a machine with fewer cores), and
`make check` prints them by stage. The run at 5cb5722 took 3233.5 s on a
slower host, where the stages took 1.3 to 2.4 times longer than on this one.
At 2.4 times, the 1868.5 s below would be about 4500 s there, under the
budget of 7200 s; that estimate was not run on the slower host. The new rows
of the release, the supply step, the brown-out and the discharge loop and
the second Miller fault added about 420 s to signoff ldo here.

| Stage | CPU seconds |
|---|---|
| tables | 193.5 |
| netlist | 1.0 |
| layout | 5.1 |
| sizing | 26.7 |
| tests | 31.7 |
| model | 10.5 |
| signoff ldo | 1503.1 |
| signoff ldo_bias | 9.0 |
| signoff ldo_cc | 6.2 |
| signoff ldo_detect | 9.6 |
| signoff ldo_discharge | 6.9 |
| signoff ldo_divider | 7.0 |
| signoff ldo_enable | 6.1 |
| signoff ldo_macro | 34.5 |
| signoff ldo_ota | 10.8 |
| signoff ldo_pass | 6.8 |
| total | 1868.5 |

The signoff run of ldo includes the model bench and two planted faults, that
of ldo_ota the planted pair swap and that of ldo_macro the via from vfb to
vref; all four were caught. The start-up
fault, which disconnects the start-up stack in the schematic and the layout
of ldo_bias together, leaves 8.1e-06 uA in the reference at ss_cold against
the bias_start row's 0.05 uA. The Miller fault is caught by a thin margin:
with the capacitor on vfb the transistor loop does not settle (1.306 V before
the step, 1.553 V at the end of the run), its undershoot is 196.6 mV against
the model's 156.5 mV, and the error is 20.41% against 20%. The same fault
puts the model's level 177 mV and its settling 93% away from the
transistors, but its entry names the undershoot row only.

## 3 Use

`make` builds everything from source: the gm/ID tables (`make tables`), the
netlists from xschem (`make netlist`), the sizing report (`make sizing`) and
the model with its self-checking testbench (`make model`). `make layout`
draws the eight cells and the macro into build/layout, with the macro's LEF
abstract (build/layout/ldo.lef), where signoff extracts and checks them.
`make check` is the test command. It builds, runs the tcltest suite and the
model's testbench, runs `signoff run` whole on each configuration in
`signoff/`, prints the open items of `signoff/pending`, and prints the CPU
seconds of each stage. CI runs it through `.ci/run`. Outside CI,
`make crossings` runs the shortest benches at every corner crossing and
writes doc/crossings.rst, `make plots` installs gnuplot where it is
missing and draws the datasheet's curves into doc/plots from fresh runs, and
`make model-corners` runs the model bench at the four corners and writes the
model's parameter sets into model/corners.

The views of the IP are the following.

| View | Where |
|---|---|
| schematic | cells/*.sch, with spice/ldo_amp.spice and spice/ldo.spice above them |
| layout | layout/ldo_*.tcl for the eight cells ldo_enable, ldo_bias, ldo_ota, ldo_pass, ldo_cc, ldo_divider, ldo_detect and ldo_discharge, and layout/ldo.tcl for the macro ldo (GDS in build/layout) |
| LEF abstract | build/layout/ldo.lef, written by layout/ldo.tcl |
| extracted netlist | made by signoff from the layouts (build/signoff/NAME/cells) |
| model | model/ldo.sv, with its testbench model/ldo_tb.sv and its parameter sets at the four corners in model/corners |
| datasheet | doc/datasheet.rst, with its curves in doc/plots |

The only logic is the enable buffer, built from transistors inside
ldo_enable. An Icarus reset test and an OpenROAD flow, which the
specification asks of logic, therefore do not apply, and no logic fault is
planted.

The project needs these tools of the machine: ngspice, xschem, Magic, netgen
and KLayout (which signoff drives for extraction, LVS and DRC), Icarus
Verilog (iverilog and vvp), tclsh with tcltest, patch (for the planted
faults), and `signoff`, the sign-off command. `signoff` judges what the
project builds, and its last line is the verdict. Only SIGNOFF PASS is signed
off.

## 4 Design flow

The files are arranged as follows.

| Folder | Contents |
|---|---|
| gmid/ | `sweep.tcl` drives ngspice sweeps of nfet_01v8_lvt and pfet_01v8 at tt 27 C, ss 0 C and ff 85 C; `lookup.tcl` is the `gmid` package that interpolates them |
| sizing/ | `size.tcl` calibrates the loop model and sizes the cells, the replica kick included; `report.txt` and `sizes.txt` are its committed output; `check_sizes.tcl` holds the schematics to it |
| cells/ | the eight hand-drawn xschem leaf cells and symbols, and `netlist.sh` |
| layout/ | one Magic Tcl script for each drawn cell, placing the kit's device generators, `ldo.tcl`, which assembles the macro, and `draw.tcl`, the shapes, vias, generator offsets and wiring procedures that every script sources |
| spice/ | `ldo_amp.spice` and `ldo.spice`, the two hand-written levels above the cells |
| benches/ | one ngspice deck for each row: dc, iq, loop, step, restep, startup, bias, bias_idle, glitch, sense, psrr, release, line_step, brownout, discharge_loop, discharge_idle, and one for each drawn cell; the datasheet's noise bench, which no row uses; `model/` holds the model bench, its fit and reference decks and its two testbenches |
| model/ | `ldo.sv`, the timed real-number model, `ldo_tb.sv`, its self-checking testbench, and `corners/`, the parameter sets that `make model-corners` generates |
| signoff/ | the configurations, the copy of the locked limits, the shared cell list in `parts/`, and the open items |
| tests/ | tcltest files, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| scripts/ | `stage.sh`, which times each stage of `make check`, `crossings.tcl` and `plots.tcl` |
| doc/ | the datasheet and its plots, the design review table, the design notes and the crossing table |

The schematics carry no wire loads. signoff extracts the eight drawn cells and
simulates their extracted netlists, which hold the wiring capacitance inside
each cell. The routes between the cells are in the macro's own row alone,
where the macro is extracted whole.
Every figure of the benches is computed inside ngspice. The Tian probes of
the loop and sense benches, the settling arithmetic of the step, restep and
start-up benches and the current difference of the idle bench are tested on
toy circuits of known response (tests/loop, tests/sense, tests/transient,
tests/bias).

The layouts keep the matching that each cell needs. The input pair of ldo_ota
is a common centroid (ABBA over BAAB) with dummies at both ends, the mirror is
interdigitated with dummies, and every device has its own guard ring. The
replica sits in the middle of the pass array, so both see the same gradient.
The divider interleaves its 5 upper and 9 lower units so that both centroids
lie within a tenth of a pitch of the row's centre, with a dummy at each end.
In ldo_bias the K = 4 device's four units and the unit device sit in one
row (D B B A B B D) with dummies at both ends, the two pfet mirror devices
side by side, and the four bias resistor units in one row with dummies. The
start-up stack and the boost sit apart from the matched devices. Every MIM
unit is drawn with 5% contact coverage, so no metal4 lies over a top plate
beyond its contact strip.

Four planted faults are patches applied by signoff to a copy of the
project. tests/faults/bias_no_startup.patch disconnects the start-up stack of
ldo_bias in its schematic and in layout/ldo_bias.tcl together, so LVS still
matches and the extracted cell has no start-up, and must fail the bias_start
row. tests/faults/miller_to_vfb.patch wires the Miller capacitor's bottom
plate to vfb and must fail model_undershoot, and
tests/faults/ota_pair_swap.patch swaps the pair's gates in one quadrant of
the drawn OTA and must fail LVS. tests/faults/macro_vfb_to_vref.patch adds
one via2 in layout/ldo.tcl where the vfb track crosses the vref drop, and
must fail LVS of the macro.

The model bench (benches/model/model.tcl) fits the model at the corner from
four runs of the leaf cells, in which ldo_bias feeds vbn, ldo_divider gives
vfb and the OTA drives ldo_pass while the bench holds vout and the gate. A
fit whose error is over its bound, whose parameter lies outside its range or
whose search ends at its limit stops the bench. It then runs the step bench,
a sequence of output plateaus and the dropout operating point on the whole
ldo as transistor references, runs the model through the same cases in
Icarus, and prints the model's errors in undershoot, settling, output level
and dropout level. Its arithmetic (benches/model/fit.tcl) is tested on known
answers in tests/model.

The bias resistor is res_xhigh_po of the divider's unit width, so the ratio of
unity-gain frequency to no-load output pole does not move with the resistor
corner. ngspice loses the temperature coefficient of res_xhigh_po, so the
absolute bias current is off in temperature while the ratio stays right.
