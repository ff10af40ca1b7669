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

The figures below come from the CI run of commit 8423004 (`.ci/run` in a
fresh clone with an empty HOME, which runs `make test` and so `signoff run`
on the five configurations renflux, active_switch, power_pmos, combiner and
phase_gen), about 20 minutes of wall time on 8 cores. Every verdict is
SIGNOFF PASS. `signoff run --release` of commit e9728b6 gave the same five
verdicts; its figures differ from these only in the fourth digit, except the
quiescent draw (0.63 against 0.61 uA) and the model's error (+0.07 against
+0.09 points), because commit 8423004 stopped the finger merging from
doubling the diffusion of the phase generator's capacitors. In every
whole-circuit row all four cells run from their extracted layouts
(capacitance only, the fingers of the power cells merged into one device
each) and are joined by the SPICE top level with estimated wire loads
("extracted circuit"); a block row runs one extracted cell with its next
stage as the load ("extracted block"). Corners are tt (27 C), slow (ss,
0 C) and fast (ff, 70 C). The whole circuit takes its supply from the load,
so its supply corners are the loads of 9, 12 and 15 kOhm. Block testbenches
are forced at 0.9, 1.3 and 1.6 V unless a row names other supplies. The
datasheet, doc/datasheet.rst, holds the operating conditions, the behaviour
below the supply range, the efficiency against load and Ip, the comparator
noise estimate and the written trim procedure.

| figure | limit | tt | slow | fast | margin | source |
|---|---|---|---|---|---|---|
| PCE into 12 kOhm | at least 72% | 97.64% | 97.54% | 97.56% | 25.5 points | extracted circuit |
| VCE into 12 kOhm | at least 93% | 97.64% | 97.49% | 97.72% | 4.49 points | extracted circuit |
| reverse charge, worst switch and cycle, 9 to 15 kOhm | at most 2% | 2.5e-5% | 3.5e-5% | 8e-7% | 2.00 points | extracted circuit |
| gate pulses per switch and cycle, 9 to 15 kOhm | exactly 1 | 1 | 1 | 1 | none lost | extracted circuit |
| forward charge carried with the gate on, 9 to 15 kOhm (own row) | at least 95% | 99.996% | 99.997% | 99.989% | 4.99 points | extracted circuit |
| rise of VIP, VIN, VDC1 and VDC2 above VREC, 9 to 15 kOhm (own row) | at most 100 mV | 58.3 mV | 58.4 mV | 23.4 mV | 41.6 mV | extracted circuit |
| cycles to 90% from an empty Crec, 9 / 12 / 15 kOhm | at most 60 | 19 / 21 / 23 | 19 / 21 / 24 | 18 / 20 / 22 | 36 cycles | extracted circuit |
| output after a cold start, 12 kOhm | at least 1.2 V at tt | 1.297 V | | | 97 mV | extracted circuit |
| bias current 1 ms after 90% of vdd over settled, 10 us and 10 ms ramps, 0.9 to 1.6 V | at least 90% | 99.87% | 99.85% | 99.90% | 9.85 points | extracted block |
| quiescent draw at 1.3 V | at most 8 uA at tt | 0.61 uA | | | 7.39 uA | extracted circuit |
| trimmed offset, 10 samples, 0.9 / 1.3 / 1.6 V, both comparators | within 3 mV | -0.74 to +0.69 mV | -0.86 to +0.57 mV | -0.61 to +1.10 mV | 1.90 mV | extracted circuit |
| trimmed offset, block alone, 10 samples, 0.9 / 1.3 / 1.6 V | within 3 mV | -0.47 to +0.71 mV | -0.41 to +0.68 mV | -0.61 to +0.78 mV | 2.22 mV | extracted block |
| untrimmed offset, 10 samples, both comparators | reported | -3.64 to +2.32 mV | | | | extracted circuit |
| trim reach used, mean and 3 sigma, comparator 1 / 2 | within 1 | -0.55 to +0.45 / -0.72 to +0.65 | | | 0.28 | extracted circuit |
| reverse charge, both codes three steps late (11), 15 kOhm (own row) | at most 2% | 0.82% | 0.62% | 1.16% | 0.84 points | extracted circuit |
| gate pulses, both codes three steps early (5), 9 and 15 kOhm (own row) | exactly 1 | 1 | 1 | 1 | none lost | extracted circuit |
| forward charge with the gate on, codes three steps early, 9 and 15 kOhm (own row) | at least 95% | 99.96% | 99.97% | 99.94% | 4.94 points | extracted circuit |
| drop of each input pfet at 300 uA, gate drive 0.9 / 1.3 / 1.6 V (own row) | at most 12 mV | 6.56 / 1.73 / 1.16 mV | 11.41 / 2.06 / 1.29 mV | 3.68 / 1.45 / 1.05 mV | 0.59 mV | extracted block |
| drop of each combiner pair at 300 uA, 1.0 / 1.3 / 1.6 V (own row) | at most 30 mV | 14.38 / 5.97 / 4.00 mV | 24.00 / 7.17 / 4.44 mV | 9.34 / 5.02 / 3.61 mV | 6.00 mV | extracted block |
| non-overlap of P1B and P2B, 0.9 to 1.6 V (own row) | 0.3 to 5 us | 0.78 to 2.54 us | 0.98 to 4.03 us | 0.52 to 1.44 us | 0.22 us | extracted block |
| PCE into 12 kOhm, stretch | at least 80% at tt | 97.64% | | | 17.6 points | extracted circuit |
| VCE into 12 kOhm, stretch | at least 97% at tt | 97.64% | | | 0.64 points | extracted circuit |
| model PCE less transistor PCE, 12 kOhm | within 3 points at tt | +0.09 points | | | 2.91 points | model against extracted circuit |

The last cycle of the cold start at tt and 12 kOhm has a PCE of 97.68% and a
VCE of 97.96%. The design threshold of the trim is -0.5864 mV (mid code, no
mismatch, tt, 27 C, 1.3 V); the whole-circuit and block modes of the trim
routine read it within 0.2 uV on the drawn circuit. Each configuration also
passed zero DRC errors in KLayout's and Magic's rules, an LVS match and the
capacitance-only extraction. All seven planted faults were caught: the
start-up pull-down with its gate on VDD (quiescent), the start-up pull-down
left off PB (bias_startup) and the combiner switches entered and drawn with
2 fingers instead of 28 (vce) in renflux, and one layout slip each in
active_switch (over-tall Kelvin jumper), power_pmos (MP2's well ring
contacted on its drain side), the combiner (MP11's well ring tied to VDC1)
and phase_gen (NAND cross-coupling taken from its own half), each caught by
LVS.

Below the 0.9 V supply range a running rectifier keeps both switches working
down to an output of about 0.74 V at every corner (175 uA into 12 kOhm), and
down to about 0.63 V at tt and fast only; below that the switches stop and
the output falls toward the passive level (`make below`, records/below_range.toml,
sources of commit e9728b6, extracted circuit; table in the datasheet).

The loss model (renflux/model.py) takes its parameters from block
simulations of the same run at the same corner and splits the input power at
tt and 12 kOhm as follows (model testbench of the same CI run).

| share of the input power (model, tt, 12 kOhm) | points |
|---|---|
| output (PCE) | 97.73 |
| nfet switch conduction (65 Ohm) | 1.19 |
| quiescent draw (0.61 uA) | 0.55 |
| combiner pair conduction (20 Ohm) | 0.37 |
| pfet conduction (5.9 Ohm) | 0.11 |
| top-level wires (3.5 Ohm) | 0.06 |
| turn-on undershoot, gate charge, reverse charge, body diode | under 0.002 |

The model's PCE exceeds the transistors' 97.64% by 0.09 points. The sweeps of
load and Ip in the datasheet (`make sweeps`, records/sweeps.toml) were run
on commit 1481076, before the power cells were widened and drawn, and were
not repeated.

### Layout

![the four drawn cells](doc/layout.png)

The four drawn cells at one scale, left to right (written by
`make layout-png`); the areas are the figures CELL.area_um2 of the release
run of commit e9728b6, unchanged since.

| cell | area | script |
|---|---|---|
| active_switch (two instances) | 9802 um2 | layout/active_switch.tcl with its three pieces |
| power_pmos | 1569 um2 | layout/power_pmos.tcl |
| combiner | 1646 um2 | layout/combiner.tcl |
| phase_gen | 4124 um2 | layout/phase_gen.tcl |

The drawn cells add up to 26943 um2 (0.027 mm2). The wires between them are
still the estimated loads of spice/renflux.spice, because the whole IP is
not yet one drawn cell.

### CPU time

CPU seconds of each run in the release run of commit e9728b6, from ngspice's own analysis
time (the trim routine and the model testbench count their ngspice
processes), on 8 cores, with 23 minutes of wall time for the five
configurations. CI prints this table for every configuration.

| configuration | testbench | runs | mean | max |
|---|---|---|---|---|
| renflux | efficiency | 21 | 40 s | 47 s |
| renflux | startup | 9 | 421 s | 510 s |
| renflux | trim | 100 | 21 s | 27 s |
| renflux | model | 1 | 149 s | 149 s |
| renflux | bias_startup | 18 | 7 s | 9 s |
| renflux | quiescent | 2 | 10 s | 11 s |
| active_switch | trim (block mode) | 90 | 2.6 s | 3.2 s |
| power_pmos | power_pmos_drop | 9 | 0.5 s | 0.6 s |
| combiner | combiner_drop | 9 | 1.7 s | 1.7 s |
| phase_gen | phase_gen | 9 | 28 s | 29 s |

The testbenches take 125 CPU minutes in all, and the planted faults add their
reruns, so on two cores of this machine the sign-off needs a little over an
hour. The start-up
runs dominate. Side by side on this machine, at tt, the start-up testbench
(12 kOhm, 60 cycles) and a whole-circuit trim run (1.3 V, nominal sample)
cost:

| testbench | commit a0a98c1 on its own circuit | decks of a0a98c1 on the drawn circuit | this design |
|---|---|---|---|
| startup | 488 s | 1195 s | 438 s |
| trim | 15.7 s | 38.0 s | 13.6 s |

Against the decks of commit a0a98c1 on the same drawn circuit both cost
well under half (0.37 and 0.36). Against commit a0a98c1 on its own circuit,
whose power pfets, combiner and phase generator were schematics, they cost
0.90 and 0.87, so halving on that basis is not met; it stands in
signoff/pending, and doc/design_notes.rst records what was tried. Merging
the drawn fingers, KLU for the start-up testbench and the faster approach of
each trim ramp were each checked on one case at both settings: the start-up
figures agreed within 0.001 points with the same gate pulses, and the trim
reads within 1 uV.

### Open items

signoff/pending holds the two CPU items above and nothing else: every row,
cell and fault of the specification is built, and every row is met.

## Running it

Renflux needs the SKY130 kit under `$PDK_ROOT` (sky130A), ngspice, xschem,
Magic, netgen, KLayout, Python 3 with the packages in requirements.txt, and
`signoff`, the project's sign-off tool. The last line of a `signoff run` is
its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in signoff/pending.

On a fresh machine, this draws the four cells and runs the whole rectifier
at typical into 12 kOhm, printing PCE and VCE (a few minutes):

```
make typical
```

This runs the tests and the whole sign-off of the five configurations (the
command that CI runs):

```
make test
```

`make unit` runs only the unit tests, `make layout` draws the four cells into
build/layout/ and merges the fingers of the drawn cells for the whole-circuit
runs, and `make records`, `make crossings`, `make mismatch`, `make sweeps`,
`make minimum`, `make below` and `make noise` repeat the runs that stay
outside CI (see doc/design_review.rst and doc/datasheet.rst). `make sweeps`
also redraws the datasheet's plots.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells (power_pmos, combiner, active_switch with comparator and trim_dac, phase_gen) |
| spice/ | the SPICE top level with estimated wire loads |
| layout/ | the Magic scripts of the four drawn cells (active_switch with its three pieces) |
| benches/ | whole-circuit testbenches, bias_startup, and block testbenches in benches/blocks/ |
| renflux/ | waveform measurements, the trim routine, the finger merging of drawn cells, the loss model with its testbench and sweeps, and the CPU table |
| signoff/ | sign-off configurations, the locked limits and the open items |
| records/ | the configuration of the crossings runs and the records of the sweeps, the least input and the runs below the supply range |
| tests/ | unit tests, their inputs in tests/cases/, and planted faults in tests/faults/ |
| doc/ | datasheet, design review, design notes, the layout picture and the sweep plots |
