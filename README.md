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

 clamp: reference, divider, detector and shunt nfet on VREC --- VSS      TRIMC[4:0] in, CLAMP out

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
phase 1 once VIN has fallen below about 0.6 VDD and phase 2 is off, and
phase 2 likewise on VIP, with 0.5 to 4 us of non-overlap. It turns each
combiner pair off through a poly resistor in about 1 us, and every combiner
well sits on VREC, so that the pair's gate charge drains into VREC instead of
kicking the floating transducer above it. Before the control wakes, Crec
charges through the pfets and the nfet body diodes.

A strong vibration or a sleeping load would take VREC past the 1.8 V rating
of the devices, so a clamp holds it down. Its reference is a leakage-based
two-transistor cell (eight native nfets in series into a thick-oxide diode,
about 0.34 V and flat from 0 to 70 C), its divider five matched lvt pfets,
each in its own well, so that the tap is VDDC/5 at any temperature, and its
detector a weak-inversion pfet pair with a trimmed mirror. When VREC rises
past the onset, trimmed at 27 C to 1.72 V, an 8 um nfet shunts about
3 mA from VREC to VSS until VREC falls about 14 mV, and CLAMP stays high
while it does, so that the sensor node knows energy is being thrown away.

| pin | direction | function |
|---|---|---|
| VIP, VIN | analog in | transducer terminals |
| VREC | output and supply | rectified output into Crec and Rrec, and the supply of every control block |
| VSS | ground | switch sources, substrate |
| TRIM1[3:0], TRIM2[3:0] | digital in, VREC levels | trim codes of the comparators on VIN and VIP, static, mid code 1000 |
| GATE1, GATE2 | digital out, test | switch gates, read by the trim procedure |
| TRIMC[4:0] | digital in, VREC levels | onset trim code of the clamp, static, 01101 for a nominal part |
| CLAMP | digital out, VREC levels | high while the clamp's shunt is on |

## Results

The figures below come from the CI run of commit e53a2a5 (`.ci/run` in a
fresh clone with an empty HOME and the lock beside it, which runs `make test`
and so `signoff run` on the six configurations renflux, active_switch,
power_pmos, combiner, phase_gen and clamp), 50 minutes of wall time on 8
cores. The verdicts are SIGNOFF PASS for the five cells and SIGNOFF OPEN for
renflux, whose one failing row, the lowest pin in a 1 mA cold start, stands
in signoff/pending (see the open items). In every whole-circuit row all five
cells run from their extracted layouts (capacitance only, the fingers of the
power cells merged into one device each) and are joined by the SPICE top
level with estimated wire loads ("extracted circuit"); a block row runs one
extracted cell with its next stage as the load ("extracted block"). Corners
are tt (27 C), slow (ss, 0 C) and fast (ff, 70 C). The whole circuit takes
its supply from the load, so its supply corners are the loads of 9, 12 and
15 kOhm. Block testbenches are forced at 0.9, 1.3 and 1.6 V unless a row
names other supplies. The clamp's trim code in every whole-circuit row is
that of a part without mismatch trimmed at 27 C (13 at tt, 21 at ss, 7 at
ff), which the clamp's own rows hold. The datasheet, doc/datasheet.rst,
holds the operating conditions, the behaviour below the supply range, the
efficiency against load and Ip, the clamp, the comparator noise estimate and
the written trim procedure.

| figure | limit | tt | slow | fast | margin | source |
|---|---|---|---|---|---|---|
| PCE into 12 kOhm | at least 72% | 97.63% | 97.53% | 97.50% | 25.5 points | extracted circuit |
| VCE into 12 kOhm | at least 93% | 97.64% | 97.49% | 97.73% | 4.49 points | extracted circuit |
| reverse charge, worst switch and cycle, 9 to 15 kOhm | at most 2% | 2.5e-5% | 3.5e-5% | 8e-7% | 2.00 points | extracted circuit |
| gate pulses per switch and cycle, 9 to 15 kOhm | exactly 1 | 1 | 1 | 1 | none lost | extracted circuit |
| forward charge carried with the gate on, 9 to 15 kOhm (own row) | at least 95% | 99.996% | 99.997% | 99.989% | 4.99 points | extracted circuit |
| rise of VIP, VIN, VDC1 and VDC2 above VREC, 9 to 15 kOhm (own row) | at most 100 mV | 58.3 mV | 58.4 mV | 23.4 mV | 41.6 mV | extracted circuit |
| cycles to 90% from an empty Crec, 9 / 12 / 15 kOhm | at most 60 | 19 / 21 / 23 | 22 / 24 / 25 | 17 / 20 / 22 | 35 cycles | extracted circuit |
| output after a cold start, 12 kOhm | at least 1.2 V at tt | 1.297 V | | | 97 mV | extracted circuit |
| bias current 1 ms after 90% of vdd over settled, 10 us and 10 ms ramps, 0.9 to 1.6 V | at least 90% | 99.87% | 99.85% | 99.90% | 9.85 points | extracted block |
| quiescent draw at 1.3 V, the clamp's detector included | at most 8 uA at tt | 0.62 uA | | | 7.38 uA | extracted circuit |
| trimmed offset, 10 samples, 0.9 / 1.3 / 1.6 V, both comparators | within 3 mV | -0.74 to +0.69 mV | -0.86 to +0.57 mV | -0.61 to +1.10 mV | 1.90 mV | extracted circuit |
| trimmed offset, block alone, 10 samples, 0.9 / 1.3 / 1.6 V | within 3 mV | -0.47 to +0.71 mV | -0.41 to +0.68 mV | -0.61 to +0.78 mV | 2.22 mV | extracted block |
| untrimmed offset, 10 samples, both comparators | reported | -3.64 to +2.32 mV | | | | extracted circuit |
| trim reach used, mean and 3 sigma, comparator 1 / 2 | within 1 | -0.55 to +0.45 / -0.72 to +0.65 | | | 0.28 | extracted circuit |
| reverse charge, both codes three steps late (11), 15 kOhm (own row) | at most 2% | 0.82% | 0.62% | 1.16% | 0.84 points | extracted circuit |
| gate pulses, both codes three steps early (5), 9 and 15 kOhm (own row) | exactly 1 | 1 | 1 | 1 | none lost | extracted circuit |
| forward charge with the gate on, codes three steps early, 9 and 15 kOhm (own row) | at least 95% | 99.96% | 99.97% | 99.94% | 4.94 points | extracted circuit |
| drop of each input pfet at 300 uA, gate drive 0.9 / 1.3 / 1.6 V (own row) | at most 12 mV | 6.56 / 1.73 / 1.16 mV | 11.41 / 2.06 / 1.29 mV | 3.68 / 1.45 / 1.05 mV | 0.59 mV | extracted block |
| drop of each combiner pair at 300 uA, 1.0 / 1.3 / 1.6 V (own row) | at most 30 mV | 14.38 / 5.97 / 4.00 mV | 24.00 / 7.17 / 4.44 mV | 9.34 / 5.02 / 3.61 mV | 6.00 mV | extracted block |
| non-overlap of P1B and P2B, 0.9 to 1.6 V and 1.8 V (own row) | 0.3 to 5 us | 0.71 to 2.54 us | 0.91 to 4.03 us | 0.52 to 1.44 us | 0.22 us | extracted block |
| trimmed offset, block alone, 10 samples, 1.8 V (own row) | within 3 mV | -0.26 to +0.81 mV | -0.24 to +0.79 mV | -0.41 to +0.86 mV | 2.14 mV | extracted block |
| highest VREC, 1 mA cold start into 10 MOhm; 1 mA into 9 kOhm; 450 uA into 15 kOhm; 300 uA into 40 kOhm (own rows) | at most 1.8 V | 1.722 V | 1.731 V | 1.722 V | 69 mV | extracted circuit |
| highest of VIP, VIN, VDC1, VDC2 in the same 1 mA cases (own rows) | at most 1.95 V | 1.788 V | 1.759 V | 1.738 V | 162 mV | extracted circuit |
| lowest of VIP, VIN, VDC1, VDC2, 1 mA cold start (own row) | at least -0.8 V | -0.822 V | -0.902 V | -0.741 V | missed at tt and slow, in signoff/pending | extracted circuit |
| lowest of the same pins, 1 mA into 9 kOhm (own row) | at least -0.8 V | -0.052 V | -0.052 V | -0.052 V | 0.75 V | extracted circuit |
| gate pulses and forward charge with the gate on, 450 uA into 15 kOhm and 300 uA into 40 kOhm (own rows) | exactly 1, at least 95% | 1, 99.88% | 1, 99.995% | 1, 99.88% | 4.88 points | extracted circuit |
| reverse charge, both codes 11, 450 uA into 15 kOhm (own row) | at most 2% | 0.51% | 0.41% | 0.69% | 1.31 points | extracted circuit |
| clamp onset after trim, 10 samples, also ss at 70 C and ff at 0 C (own row) | 1.66 to 1.78 V | 1.713 to 1.733 V (all three corners) | 1.714 to 1.727 V (ss, 70 C) | 1.707 to 1.729 V (ff, 0 C) | 47 mV | extracted block |
| clamp release, the same (own row) | at least 1.63 V | from 1.697 V | from 1.698 V | from 1.695 V | 65 mV | extracted block |
| clamp hysteresis, the same (own row) | at most 30 mV | 12.0 to 17.4 mV | up to 17.6 mV | up to 16.0 mV | 12.4 mV | extracted block |
| clamp onset and release delay, shunt and CLAMP (own rows) | at most 100 us | 17.6 to 61.0 us (all three corners) | | | 39 us | extracted block |
| clamp shunt current at 1.63 V, also ss at 70 C (own row) | at least 1.1 mA | 2.92 to 3.42 mA (all three corners) | 2.64 mA (ss, 70 C) | | 1.54 mA | extracted block |
| clamp shunt current during 10 us and 10 ms ramps to 1.6 V (own rows) | at most 0.1 uA | 7.2 nA | 9.0 nA | 4.6 nA | 91 nA | extracted block |
| clamp draw from 0.2 to 0.9 V; at 1.3 V (own rows) | at most 0.1 uA; at most 0.2 uA at tt | up to 54 nA (all three corners); 11.3 nA | | | 46 nA | extracted block |
| PCE into 12 kOhm, stretch | at least 80% at tt | 97.63% | | | 17.6 points | extracted circuit |
| VCE into 12 kOhm, stretch | at least 97% at tt | 97.64% | | | 0.64 points | extracted circuit |
| model PCE less transistor PCE, 12 kOhm | within 3 points at tt | +0.09 points | | | 2.91 points | model against extracted circuit |

The design threshold of the comparator trim is -0.5864 mV (mid code, no
mismatch, tt, 27 C, 1.3 V). Each configuration also passed zero DRC errors
in KLayout's and Magic's rules, an LVS match and the capacitance-only
extraction. All nine planted faults were caught: the start-up pull-down
with its gate on VDD (quiescent), the start-up pull-down left off PB
(bias_startup), the combiner switches entered and drawn with 2 fingers
instead of 28 (vce) and the clamp's trim pins wired in the reverse bit order
at the top level (clamp_9k_vrec) in renflux, and one layout slip each in
active_switch (over-tall Kelvin jumper), power_pmos (MP2's well ring
contacted on its drain side), the combiner (MP11's well ring tied to VDC1),
phase_gen (NAND cross-coupling taken from its own half) and the clamp (one
unit of trim bit 0 on bit 1's switch), each caught by LVS.

Over 100 mismatch samples at tt and 27 C the trimmed clamp's onset lay
between 1.710 and 1.727 V and its release between 1.695 and 1.714 V, with
codes 9 to 18 (`make clamp-mismatch`, records/clamp_mismatch.toml, sources
of commit ca0020f, extracted clamp). With the clamp in, a cold start into
12 kOhm wakes both switches from 230 uA at every corner (`make minimum`,
records/minimum_input.toml, sources of commit ca0020f), and a running
rectifier below the 0.9 V range behaves as before the clamp, keeping both
switches working down to about 0.74 V at every corner (`make below`,
records/below_range.toml, same sources). The sweeps of load to an open
output and of Ip to 1 mA (`make sweeps`, records/sweeps.toml, same sources)
show the clamp taking over above about 21 kOhm at 300 uA and above about
300 uA at 12 kOhm; the datasheet gives them with the model.

The loss model (renflux/model.py) takes its parameters from block
simulations of the same run at the same corner, the clamp's onset, release
and shunt among them, and splits the input power at tt and 12 kOhm as
follows (model testbench of the same CI run).

| share of the input power (model, tt, 12 kOhm) | points |
|---|---|
| output (PCE) | 97.71 |
| nfet switch conduction (65 Ohm) | 1.19 |
| quiescent draw, the clamp's detector included (0.62 uA) | 0.56 |
| combiner pair conduction (20 Ohm) | 0.37 |
| pfet conduction (5.9 Ohm) | 0.11 |
| top-level wires (3.5 Ohm) | 0.06 |
| turn-on undershoot, gate charge, reverse charge, body diode, clamp | under 0.002 |

The model's PCE exceeds the transistors' 97.63% by 0.09 points.

### Layout

![the five drawn cells](doc/layout.png)

The five drawn cells at one scale, left to right (written by
`make layout-png`); the areas are the figures CELL.area_um2 of the CI run
of commit e53a2a5.

| cell | area | script |
|---|---|---|
| active_switch (two instances) | 9802 um2 | layout/active_switch.tcl with its three pieces |
| power_pmos | 1569 um2 | layout/power_pmos.tcl |
| combiner | 1646 um2 | layout/combiner.tcl |
| phase_gen | 4124 um2 | layout/phase_gen.tcl |
| clamp | 3128 um2 | layout/clamp.tcl with its three pieces |

The drawn cells add up to 30071 um2 (0.030 mm2). The wires between them are
still the estimated loads of spice/renflux.spice, because the whole IP is
not yet one drawn cell.

### CPU time

CPU seconds of each run in the CI run of commit e53a2a5, from ngspice's own
analysis time (the trim routine, the clamp's onset routine and the model
testbench count their ngspice processes), on 8 cores, with 50 minutes of
wall time for the six configurations. CI prints this table for every
configuration. During about its first half the same machine also ran the
least-input and sweep runs. A second CI run in a fresh clone of commit
3c91f7f, whose later commits change no circuit or testbench, ran with no
other run of this project on the machine: it gave the same figures to the
last printed digit and SIGNOFF verdicts, in 59 minutes of wall time, and its
testbenches took 398 CPU minutes against 340, so the shared cores did not
inflate the table below and the machine's speed varies from run to run by
about a fifth.

| configuration | testbench | runs | mean | max |
|---|---|---|---|---|
| renflux | efficiency | 36 | 140 s | 211 s |
| renflux | startup | 12 | 759 s | 1062 s |
| renflux | trim | 100 | 44 s | 63 s |
| renflux | model | 1 | 331 s | 331 s |
| renflux | bias_startup | 18 | 9.5 s | 13 s |
| renflux | quiescent | 2 | 22 s | 27 s |
| active_switch | trim (block mode) | 120 | 3.6 s | 6.1 s |
| power_pmos | power_pmos_drop | 9 | 0.6 s | 0.7 s |
| combiner | combiner_drop | 9 | 2.2 s | 2.5 s |
| phase_gen | phase_gen | 12 | 36 s | 37 s |
| clamp | clamp (trim and onset) | 53 | 7.3 s | 8.8 s |
| clamp | clamp_ramp, clamp_draw, clamp_shunt | 13 | 1.9 s | 7.5 s |

The testbenches took 340 CPU minutes in all, against 125 in the run of
commit e9728b6. Three things raised the whole-circuit cost: the new clamped
rows (15 more efficiency and three more start-up runs), the start-up
testbench's return to the default gmin (raised, it pulled the clamp's
reference 33 mV low), and the extracted clamp itself, which nearly doubles
the cost of each timepoint (an efficiency run of eight cycles at tt took
118 s with the clamp and 64 s with its instance left out, for the same
18,000 timepoints). On two cores the sign-off would now take well over the
120 minutes that CI allows; this stands in signoff/pending. The side-by-side
figures of the start-up testbench and the whole-circuit trim against commit
a0a98c1 (438 s and 13.6 s, 0.90 and 0.87 of that commit on its own circuit)
were measured before the clamp and were not repeated.

### Open items

signoff/pending holds four items: the two CPU items of the start-up
testbench and the whole-circuit trim, the two-core CI time, and the clamp's
cold-start row for the lowest pin, which misses -0.8 V at tt (-0.822 V) and
slow (-0.902 V). The body diode of the idle switch alone drops 0.84 V at
0.8 mA and 0 C before the control wakes, and the combiner's first closing
adds up to 2 mA from Cp; the weak-input step's gate drive from the opposite
input is the planned cure. Every other row, cell and fault of the
specification and of the clamp is built and met.

## Running it

Renflux needs the SKY130 kit under `$PDK_ROOT` (sky130A), ngspice, xschem,
Magic, netgen, KLayout, Python 3 with the packages in requirements.txt, and
`signoff`, the project's sign-off tool. The last line of a `signoff run` is
its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in signoff/pending.

On a fresh machine, this draws the five cells and runs the whole rectifier
at typical into 12 kOhm, printing PCE and VCE (a few minutes):

```
make typical
```

This runs the tests and the whole sign-off of the six configurations (the
command that CI runs):

```
make test
```

`make unit` runs only the unit tests, `make layout` draws the five cells into
build/layout/ and merges the fingers of the drawn cells for the whole-circuit
runs, and `make records`, `make crossings`, `make mismatch`, `make clamp-mismatch`, `make sweeps`,
`make minimum`, `make below` and `make noise` repeat the runs that stay
outside CI (see doc/design_review.rst and doc/datasheet.rst). `make sweeps`
also redraws the datasheet's plots.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells (power_pmos, combiner, active_switch with comparator and trim_dac, phase_gen, clamp) |
| spice/ | the SPICE top level with estimated wire loads |
| layout/ | the Magic scripts of the five drawn cells (active_switch and clamp with three pieces each) |
| benches/ | whole-circuit testbenches, bias_startup, and block testbenches in benches/blocks/ |
| renflux/ | waveform measurements, the trim routine, the finger merging of drawn cells, the loss model with its testbench and sweeps, and the CPU table |
| signoff/ | sign-off configurations, the locked limits and the open items |
| records/ | the configuration of the crossings runs and the records of the sweeps, the least input and the runs below the supply range |
| tests/ | unit tests, their inputs in tests/cases/, and planted faults in tests/faults/ |
| doc/ | datasheet, design review, design notes, the layout picture and the sweep plots |
