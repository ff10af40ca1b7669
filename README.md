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
dropout at turn-on can close the switch again. The phase generator turns on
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

All figures below come from the sign-off run of commit 878c03a
(`signoff run signoff/renflux.toml`, verdict SIGNOFF OPEN) and are measured on
the schematic: every cell is simulated as transistors from its xschem netlist
with estimated wire loads, and no layout is extracted yet. Corners are tt
(27 C), slow (ss, 0 C) and fast (ff, 70 C). The whole circuit takes its supply
from the load, so its corners are the loads of 9, 12 and 15 kOhm.

| figure | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| PCE into 12 kOhm | at least 72% | 96.93% | 96.73% | 96.98% | schematic |
| VCE into 12 kOhm | at least 93% (stretch 97%) | 96.95% | 96.71% | 97.12% | schematic |
| reverse charge, worst switch and cycle, 9 to 15 kOhm | at most 2% | 0.032% | 0.022% | 0.062% | schematic |
| gate pulses per switch and cycle, 9 to 15 kOhm | exactly 1 | 1 | 1 | 1 | schematic |
| forward charge carried with the gate on, worst, 9 to 15 kOhm | at least 95% (own row) | 99.994% | 99.994% | 99.992% | schematic |
| cycles to 90% from an empty Crec, 9 / 12 / 15 kOhm | at most 60 | 18 / 21 / 23 | 20 / 22 / 24 | 18 / 20 / 23 | schematic |
| output after a cold start, 12 kOhm | at least 1.2 V at tt | 1.297 V | 1.298 V | 1.296 V | schematic |
| quiescent draw at 1.3 V | at most 8 uA at tt | 0.68 uA | | | schematic |
| trimmed offset, 10 samples, 0.9 / 1.3 / 1.6 V, both comparators | within 3 mV | -1.02 to +0.69 mV over all corners | | | schematic |
| untrimmed offset, 10 samples, both comparators | reported | -2.34 to +1.34 mV | | | schematic |
| trim reach used, mean and 3 sigma, comparator 1 / 2 | within 1 | -0.58 to +0.31 / -0.44 to +0.42 | | | schematic |
| model PCE less transistor PCE | within 3 points | not built yet | | | model |

The start-up testbench also reports the last cycle of each cold start: at tt
and 12 kOhm its PCE is 97.04%, its VCE 97.31% and its reverse charge 0.015%.
The design threshold of the trim is +0.505 mV (mid code, no mismatch, tt,
27 C, 1.3 V).

Five locked rows (pce, vce, reverse_charge, function_corners and startup)
cannot be judged by signoff as they are written, because they give no reason
for a testbench without a vdd supply. Own rows with the same figures and
limits and that reason stand in for them, and the locked rows are listed in
signoff/pending with reasons that start with "tool:". The PCE row asks for the
extracted core, and active_switch is not drawn yet, so the PCE above is the
schematic's. The VCE stretch row is missed at tt by 0.05 points.

### CPU time

Times of the same sign-off run on 8 cores, from each run's start to the end of
its measurement (532 s wall and 55 CPU minutes in all).

| testbench | runs | time of one run |
|---|---|---|
| efficiency | 12 | 16 s, at most 19 s |
| startup | 10 | 213 s, at most 251 s |
| trim | 100 | 11 s, at most 14 s |
| quiescent | 1 | 6 s |

## Running it

Renflux needs the SKY130 kit under `$PDK_ROOT` (sky130A), ngspice, xschem,
Python 3 with the packages in requirements.txt, and `signoff`, the project's
sign-off tool. The last line of a `signoff run` is its verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed in signoff/pending.

On a fresh machine, this runs the whole rectifier at typical into 12 kOhm and
prints PCE and VCE (about 30 s):

```
make typical
```

This runs the tests and the whole sign-off (the command that CI runs):

```
make test
```

`make unit` runs only the measurement and trim unit tests. `make records`
repeats the runs that stay outside CI (see doc/design_review.rst).

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells (power_pmos, combiner, active_switch with comparator and trim_dac, phase_gen) |
| spice/ | the SPICE top level with estimated wire loads |
| benches/ | whole-circuit testbenches, and block testbenches in benches/blocks/ |
| renflux/ | waveform measurements and the trim routine |
| signoff/ | sign-off configuration, the locked limits and the open items |
| tests/ | unit tests, their inputs in tests/cases/, and planted faults in tests/faults/ |
| doc/ | design review and design notes |
