# novrail_ldo

novrail_ldo is a capless low-dropout regulator in SKY130 for the always-on
retention domain of an edge-AI processor. It makes 1.4 V from a 1.7 to 1.9 V
supply for loads of 0 to 100 uA, with 100 pF of domain decoupling and no other
capacitor, and draws at most 10 uA at no load. A five-transistor OTA with an
nfet_01v8_lvt pair compares the divided output with an external 0.9 V
reference and drives a pfet_01v8 pass device. A cap_mim_m3_1 Miller capacitor
from vout to the pass gate makes the gate node dominant. A beta-multiplier
reference with start-up and slew boost biases the OTA, and the enable input
powers the regulator down and pulls vout to ground.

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
  |          |onb | start-up |      |         |    |    |          |   |
  +--+----+--+    | boost    |  vref+ inn     |    |    +----------+   |
     |    |       +----+-----+  --->+         |  +-+------+            |
     |    |            ^            | inp     |  | ldo_cc |            |
     |    |  vout      |            +----+----+  | Miller +------------+
     |    +------------+-----------------|-------+--------+            |
     |      pull-down on vout, pull-up   |  vfb                        |
     |      on gate while disabled       |         +-------------+     |
     |                                   +---------+ ldo_divider +<----+
     |                                             | 5 + 9 units |
    vss                                            +-------------+
```

ldo_amp holds ldo_enable, ldo_bias, ldo_ota, ldo_pass and ldo_cc. The top
level ldo joins ldo_amp and ldo_divider on vfb, the only place where the loop
closes, so the loop bench breaks it there.

The pins of ldo are the interface of the IP.

| Pin  | Direction | Level         | Function                                       |
|------|-----------|---------------|------------------------------------------------|
| vin  | supply    | 1.7 to 1.9 V  | input supply                                   |
| vss  | ground    | 0 V           | ground and substrate                           |
| en   | input     | CMOS at vin   | high enables, low powers down and pulls vout to ground |
| vref | input     | 0.9 V         | reference, behind its source impedance         |
| vout | output    | 1.4 V         | regulated output, 0 to 100 uA, 100 pF external |

## 2 Results

Every figure below is from the schematic, with estimated wire loads. They were
made by `signoff run signoff/ldo.toml` inside one `make check` run on a clean
clone with an empty HOME on 2026-12-25, at the three corners of the
specification: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, 0 C, resistors and
capacitors high) and ff_hot (ff, 1.9 V, 85 C, resistors and capacitors low).
Each row gives the worst value over its corners and conditions. No figure is
extracted yet, and no figure comes from a model.

| Row | Limit | Worst (schematic) | Where |
|---|---|---|---|
| Regulated output after start-up, typical | 1.358 to 1.442 V | 1.4035 V | tt |
| Regulated output after start-up, every corner | 1.358 to 1.442 V | 1.4040 V | ff_hot, no load |
| Lowest output over load, mean - 3 sigma, 30 samples | at least 1.358 V | 1.3938 V | ss_cold, 1.7 V |
| Highest output over load, mean + 3 sigma, 30 samples | at most 1.442 V | 1.4113 V | ff_hot, 1.7 V |
| Quiescent current at no load | at most 10 uA | 5.76 uA | tt |
| Loop phase margin at 0, 10 and 100 uA | at least 45 deg | 52.1 deg | ff_hot, no load |
| Undershoot for a 1 to 100 uA step | at most 200 mV | 186.0 mV | ff_hot |
| Settling to 1% after the step | at most 20 us | 7.8 us | ss_cold |
| Time to 1% after enable | at most 50 us | 33.6 us | ss_cold, en 30 us late |
| Supply current of ldo_bias 20 us after enable | at least 0.05 uA | 2.82 uA | ss_cold |
| Supply rejection at 1 kHz, 10 uA | at least 30 dB | 34.6 dB | ss_cold |
| Model undershoot against the extracted core | at most 20% | not measured | model not built |

The stretch rows gate nothing. The quiescent current meets 6 uA, and the
undershoot misses 150 mV. The specification binds the accuracy and
phase-margin rows on the extracted core. Until the four drawn cells exist they
are judged on the schematic, and they stay open in `signoff/pending`.

The bias row reads the supply current of ldo_bias, which holds the two
reference branches and, while vout is still low, the start-up and slew-boost
currents.

The same `make check` run took the following CPU seconds (user plus system,
so the figures hold on a machine with fewer cores).

| Stage | CPU seconds |
|---|---|
| tables | 201.3 |
| netlist | 0.8 |
| sizing | 26.0 |
| tests | 31.2 |
| signoff | 258.9 |
| total | 518.2 |

## 3 Use

`make` builds everything from source: the gm/ID tables (`make tables`), the
netlists from xschem (`make netlist`) and the sizing report (`make sizing`).
`make check` is the test command. It builds, runs the tcltest suite, runs
`signoff run` on each configuration in `signoff/`, prints the open items of
`signoff/pending`, and prints the CPU seconds of each stage. CI runs it through
`.ci/run`.

The project needs these tools of the machine: ngspice, xschem, tclsh with
tcltest, and `signoff`, the sign-off command. `signoff` judges what the project
builds, and its last line is the verdict. Only SIGNOFF PASS is signed off.
While parts of the specification are open the verdict is SIGNOFF OPEN.

## 4 Design flow

The files are arranged as follows.

| Folder | Contents |
|---|---|
| gmid/ | `sweep.tcl` drives ngspice sweeps of nfet_01v8_lvt and pfet_01v8 at tt 27 C, ss 0 C and ff 85 C; `lookup.tcl` is the `gmid` package that interpolates them |
| sizing/ | `size.tcl` calibrates the loop model and sizes the cells; `report.txt` and `sizes.txt` are its committed output; `check_sizes.tcl` holds the schematics to it |
| cells/ | the six xschem leaf cells and symbols, typed out by `draw_cells.py`, and `netlist.sh` |
| spice/ | `ldo_amp.spice` and `ldo.spice`, the two hand-written levels above the cells |
| benches/ | one ngspice deck for each row: dc, iq, loop, step, startup, bias, psrr |
| signoff/ | the configuration, the copy of the locked limits, and the open items |
| tests/ | tcltest files, and their inputs in tests/cases/ |
| scripts/ | `stage.sh`, which times each stage of `make check` |
| doc/ | the design review table and the design notes |

The simulated netlists in build/netlist/sim carry estimated wire loads as
capacitors marked `lvs_ignore=open`. They are the only ideal elements in the
simulated cells, and the netlists in build/netlist/lvs, which LVS will
compare, have none. Every figure of the benches is computed inside
ngspice. The loop bench's Tian probe and the settling arithmetic of the step
and start-up benches are tested on toy circuits of known response
(tests/loop, tests/transient).

The bias resistor is res_xhigh_po of the divider's unit width, so the ratio of
unity-gain frequency to no-load output pole does not move with the resistor
corner. ngspice loses the temperature coefficient of res_xhigh_po, so the
absolute bias current is off in temperature while the ratio stays right.
