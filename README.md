# Renflux

Renflux is a self-powered active full-wave rectifier IP on SKY130 for the
power-management chip of a vibration-powered sensor node. It is a port of the
published active NMOS dual-output cross-coupled rectifier with its DC-DC
combiner (P. W. Yuen, G. Chong and H. Ramiah, "A high efficient dual-output
rectifier for piezoelectric energy harvesting", Int. J. Electron. Commun.
(AEU) 111 (2019), section 2.5). Its main figure is the power conversion
efficiency (PCE) into 12 kOhm. Each active switch is driven by a common-gate
comparator with a production offset trim, because switch timing sets both the
reflux and the conduction loss.

## Block diagram

```
                  power_pmos                    combiner
 VIP o---+------ MP1 (gate VIN) --- VDC1 --- MP11, MP13 on P1B ---+
         |                                                         +--- VREC o--- Crec, Rrec (off chip)
 VIN o---|---+-- MP2 (gate VIP) --- VDC2 --- MP12, MP14 on P2B ---+
         |   |
         |   +-- active_switch 1: MN1, comparator, trim DAC --- VSS    TRIM1[3:0] in, GATE1 out
         +------ active_switch 2: MN2, comparator, trim DAC --- VSS    TRIM2[3:0] in, GATE2 out

 phase_gen senses VIP and VIN and drives P1B and P2B. Every control block is supplied from VREC.
```

In the positive half cycle the transducer current leaves VIP through MP1 into
VDC1, passes the combiner into VREC and the load, and returns through MN1 into
VIN. The negative half cycle uses MP2, VDC2 and MN2. A comparator closes its
switch while the drain is below its trip point and opens it when the drain
rises through it. A re-arm latch lets each switch close once per half cycle,
and it ignores a falling gate edge in the first 100 us after turn-on so that a
dropout at turn-on can close the switch again. The latch re-arms only while
the drain is high and the comparator itself reads off. The trip point sits
0.59 mV below zero by design, so that a part trimmed to the late edge of its
band still opens before the reverse current grows. The phase generator turns on
phase 1 while VIN is low and phase 2 while VIP is low, with about 1 us of
non-overlap. Before the control wakes, Crec charges through the pfets and the
nfet body diodes.

| pin | direction | function |
|---|---|---|
| VIP, VIN | analog in | transducer terminals |
| VREC | output and supply | rectified output into Crec and Rrec, and the supply of every control block |
| VSS | ground | switch sources, substrate |
| TRIM1[3:0], TRIM2[3:0] | digital in, VREC levels | trim codes of the comparators on VIN and VIP, static, mid code 1000 |
| GATE1, GATE2 | digital out, test | switch gates, read by the trim procedure |

## Results

The figures below come from `signoff run --release` of
signoff/renflux.toml and signoff/active_switch.toml on the sources of commit
1481076. Both verdicts are SIGNOFF PASS, with nothing open. The CI run of
commit 9f1c5c0 (`.ci/run` in a fresh clone with an empty HOME, which runs
`make test`) gave the same figures and both verdicts SIGNOFF PASS, in about
58 minutes of wall time. In every whole-circuit row, active_switch is simulated from
its extracted layout (capacitance only) and power_pmos, combiner and
phase_gen from their xschem netlists with estimated wire loads. Corners are
tt (27 C), slow (ss, 0 C) and fast (ff, 70 C). The whole circuit takes its
supply from the load, so its supply corners are the loads of 9, 12 and
15 kOhm. Block testbenches are forced at 0.9, 1.3 and 1.6 V. The datasheet,
doc/datasheet.rst, holds the operating conditions, the efficiency against
load and Ip, the comparator noise estimate and the written trim procedure.

| figure | limit | tt | slow | fast | margin | source |
|---|---|---|---|---|---|---|
| PCE into 12 kOhm | at least 72% | 97.23% | 97.05% | 97.23% | 25.1 points | extracted core |
| VCE into 12 kOhm | at least 93% | 97.22% | 96.99% | 97.37% | 3.99 points | extracted core |
| reverse charge, worst switch and cycle, 9 to 15 kOhm | at most 2% | 1.2e-5% | 1.8e-5% | 8e-7% | 1.99 points | extracted core |
| gate pulses per switch and cycle, 9 to 15 kOhm | exactly 1 | 1 | 1 | 1 | none lost | extracted core |
| forward charge carried with the gate on, 9 to 15 kOhm (own row) | at least 95% | 99.996% | 99.997% | 99.991% | 4.99 points | extracted core |
| cycles to 90% from an empty Crec, 9 / 12 / 15 kOhm | at most 60 | 19 / 22 / 24 | 20 / 22 / 24 | 18 / 21 / 23 | 36 cycles | extracted core |
| output after a cold start, 12 kOhm | at least 1.2 V at tt | 1.297 V | | | 97 mV | extracted core |
| bias current 1 ms after 90% of vdd over settled, 10 us and 10 ms ramps, 0.9 to 1.6 V | at least 90% | 99.87% | 99.85% | 99.90% | 9.85 points | extracted core |
| quiescent draw at 1.3 V | at most 8 uA at tt | 0.60 uA | | | 7.4 uA | extracted core |
| trimmed offset, 10 samples, 0.9 / 1.3 / 1.6 V, both comparators | within 3 mV | -0.75 to +0.69 mV | -0.86 to +0.57 mV | -0.61 to +1.10 mV | 1.90 mV | extracted core |
| trimmed offset, block alone, 10 samples, 0.9 / 1.3 / 1.6 V | within 3 mV | -0.48 to +0.71 mV | -0.41 to +0.68 mV | -0.61 to +0.78 mV | 2.22 mV | extracted block |
| untrimmed offset, 10 samples, both comparators | reported | -3.64 to +2.32 mV | | | | extracted core |
| trim reach used, mean and 3 sigma, comparator 1 / 2 | within 1 | -0.55 to +0.45 / -0.72 to +0.65 | | | 0.28 | extracted core |
| reverse charge, both codes three steps late (11), 15 kOhm (own row) | at most 2% | 0.82% | 0.62% | 1.16% | 0.84 points | extracted core |
| gate pulses, both codes three steps early (5), 9 and 15 kOhm (own row) | exactly 1 | 1 | 1 | 1 | none lost | extracted core |
| forward charge with the gate on, codes three steps early, 9 and 15 kOhm (own row) | at least 95% | 99.96% | 99.97% | 99.95% | 4.95 points | extracted core |
| PCE into 12 kOhm, stretch | at least 80% at tt | 97.23% | | | 17.2 points | extracted core |
| VCE into 12 kOhm, stretch | at least 97% at tt | 97.22% | | | 0.22 points | extracted core |
| model PCE less transistor PCE, 12 kOhm | within 3 points at tt | +0.12 points | | | 2.88 points | model against extracted core |

The last cycle of the cold start at tt and 12 kOhm has a PCE of 97.31%, a VCE
of 97.57% and a reverse charge of 1.4e-5%. The design threshold of the trim
is -0.5864 mV (mid code, no mismatch, tt, 27 C, 1.3 V, extracted core); the
block mode of the trim routine reads the same within 1 uV. The sign-off of
active_switch also passed zero DRC errors in KLayout's and Magic's rules, an
LVS match and the capacitance-only extraction. All four planted faults were
caught: the start-up pull-down with its gate on VDD (quiescent), the start-up
pull-down left off PB (bias_startup), the over-tall Kelvin jumper (LVS) and
the combiner switches entered with one finger's width (VCE).

The loss model (renflux/model.py) takes its parameters from block
simulations of the same run at the same corner and splits the input power at
tt and 12 kOhm as follows (model testbench of the same release run; the CI
run gave the same split).

| share of the input power (model, tt, 12 kOhm) | points |
|---|---|
| output (PCE) | 97.35 |
| nfet switch conduction (65 Ohm) | 1.18 |
| combiner pair conduction (38 Ohm) | 0.69 |
| quiescent draw (0.60 uA) | 0.54 |
| pfet conduction (10 Ohm) | 0.18 |
| top-level wires (3.5 Ohm) | 0.06 |
| turn-on undershoot, gate charge, reverse charge, body diode | under 0.002 |

The model's PCE exceeds the transistors' 97.23% by 0.12 points. Against load
(5 to 30 kOhm) and Ip (100 to 600 uA) at the three corners it agrees with
the transistors within 0.1 point wherever the switches work (`make sweeps`,
records/sweeps.toml, plots in the datasheet).

### Active switch layout

![active_switch layout](doc/active_switch_layout.png)

active_switch is 9802 um2 (154 x 64 um, figure active_switch.area_um2 of the
same run), drawn by layout/active_switch.tcl from three pieces: the switch
with the output stage and re-arm latch (left, with the timer capacitor), the
comparator's reference and input stage (middle, with the ABBA input row at
the bottom and the interdigitated pfets above) and the trim DAC's unit array
(right). The picture is written by `make layout-png`.

### CPU time

CPU seconds of each run in the same release run, from ngspice's own analysis
time (the trim routine and the model testbench count their ngspice
processes), on 8 cores, with 66 minutes of wall time for both
configurations.

| configuration | testbench | runs | mean | max |
|---|---|---|---|---|
| renflux | efficiency | 21 | 112 s | 137 s |
| renflux | startup | 9 | 1803 s | 2419 s |
| renflux | trim | 100 | 79 s | 109 s |
| renflux | model | 1 | 345 s | 345 s |
| renflux | bias_startup | 18 | 15 s | 24 s |
| renflux | quiescent | 2 | 26 s | 31 s |
| active_switch | trim (block mode) | 90 | 7 s | 11 s |

The start-up runs dominate: 60 cycles of the extracted core at the tight
tolerances take about 30 minutes each. CI aims at 30 minutes and takes
about an hour.

### Open items

signoff/pending is empty: every row, cell and fault of the specification is
built, and every row is met.

## Running it

Renflux needs the SKY130 kit under `$PDK_ROOT` (sky130A), ngspice, xschem,
Magic, netgen, KLayout, Python 3 with the packages in requirements.txt, and
`signoff`, the project's sign-off tool. The last line of a `signoff run` is
its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in signoff/pending.

On a fresh machine, this draws the active switch and runs the whole rectifier
at typical into 12 kOhm, printing PCE and VCE (a few minutes):

```
make typical
```

This runs the tests and the whole sign-off of both configurations (the
command that CI runs):

```
make test
```

`make unit` runs only the unit tests, `make layout` draws active_switch into
build/layout/, and `make records`, `make crossings`, `make mismatch`,
`make sweeps`, `make minimum` and `make noise` repeat the runs that stay
outside CI (see doc/design_review.rst and doc/datasheet.rst). `make sweeps`
also redraws the datasheet's plots.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells (power_pmos, combiner, active_switch with comparator and trim_dac, phase_gen) |
| spice/ | the SPICE top level with estimated wire loads |
| layout/ | the Magic script of active_switch and its three pieces |
| benches/ | whole-circuit testbenches, bias_startup, and block testbenches in benches/blocks/ |
| renflux/ | waveform measurements, the trim routine, the loss model with its testbench and sweeps, and the CPU table |
| signoff/ | sign-off configurations, the locked limits and the open items |
| records/ | the configuration of the crossings runs and the records of the sweeps and the least input |
| tests/ | unit tests, their inputs in tests/cases/, and planted faults in tests/faults/ |
| doc/ | datasheet, design review, design notes, the layout picture and the sweep plots |
