Renflux datasheet
=================

Renflux is a self-powered active full-wave rectifier for a piezoelectric
harvester, on SKY130. You connect the transducer between VIP and VIN and a
storage capacitor with its load on VREC, and the IP runs from its own
output. Two cross-coupled pfets carry the current into two outputs, a
four-pfet combiner joins those outputs into VREC, and two nfet switches, each
closed by its own comparator, return the current to VSS. Every comparator
has a 4-bit offset trim that you set on pins. At the bench transducer
(300 uA at 120 Hz, Cp 130 nF, Rp 1 MOhm) into 12 kOhm and 10 uF, it delivers
1.30 V with a power conversion efficiency (PCE) of 97.6%.

The design ports the active NMOS dual-output cross-coupled rectifier with
its DC-DC combiner of P. W. Yuen, G. Chong and H. Ramiah, "A high efficient
dual-output rectifier for piezoelectric energy harvesting", Int. J.
Electron. Commun. (AEU) 111 (2019), section 2.5, from 65 nm to SKY130. What
changed, and why, is listed at the end.

Block diagram
-------------

::

                      power_pmos                    combiner
     VIP o---+------ MP1 (gate VIN) --- VDC1 --- MP11, MP13 on P1B ---+
             |                                                         +--- VREC o--- Crec, Rrec
     VIN o---|---+-- MP2 (gate VIP) --- VDC2 --- MP12, MP14 on P2B ---+
             |   |
             |   +-- active_switch 1: MN1, comparator, trim DAC --- VSS    TRIM1[3:0], GATE1
             +------ active_switch 2: MN2, comparator, trim DAC --- VSS    TRIM2[3:0], GATE2

     clamp: reference, divider, detector and shunt nfet on VREC --- VSS    TRIMC[4:0], CLAMP

     phase_gen senses VIP and VIN and drives P1B and P2B. Every control block runs from VREC.

In the positive half cycle the current leaves VIP through MP1 into VDC1,
passes the combiner's phase 1 pair into VREC and the load, and returns
through switch 1 into VIN. The negative half cycle uses MP2, VDC2, the
phase 2 pair and switch 2. A comparator closes its switch once the drain
falls below its trip point and opens it when the drain rises back through
it, just before the current reverses. Before the control wakes, Crec charges
through the pfets and the nfet body diodes. When a strong input or a light
load lifts VREC to about 1.72 V, the clamp shunts the surplus current from
VREC to VSS and raises CLAMP, so that no device sees more than its 1.8 V
rating.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VIP, VIN
     - analog in
     - transducer terminals
   * - VREC
     - output and supply
     - rectified output into Crec and Rrec, and the supply of every control block
   * - VSS
     - ground
     - switch sources and substrate
   * - TRIM1[3:0], TRIM2[3:0]
     - digital in, VREC levels
     - trim codes of the comparators on VIN and VIP, held static, mid code 1000
   * - GATE1, GATE2
     - digital out, test
     - switch gates, read by the trim procedure; leave them unloaded in use
   * - TRIMC[4:0]
     - digital in, VREC levels
     - trim code of the clamp's onset, held static; a nominal part takes 01101 (13)
   * - CLAMP
     - digital out, VREC levels
     - high while the clamp's shunt is on, so energy is being thrown away; drives up to 50 fF

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
     - note
   * - output VREC, which is also the supply
     - 0.9 to 1.6 V
     - set by the source and the load; at most 1.8 V, the rating of the 1.8 V devices
   * - transducer current Ip at 120 Hz, Cp 130 nF, Rp 1 MOhm
     - 300 uA nominal
     - at least 230 uA at 12 kOhm for active operation from an empty Crec, which gives about 0.99 V
   * - load Rrec
     - 9 to 15 kOhm at 300 uA
     - 17 kOhm keeps VREC below 1.6 V, 21 kOhm below 1.8 V (model sweep at tt)
   * - storage capacitor Crec
     - 10 uF
     - sets a ripple of about 20 mV at 12 kOhm (by hand)
   * - junction temperature
     - 0 to 70 C
     -
   * - trim pins
     - tied to VREC or VSS, directly or through up to 100 kOhm
     - the code is read once per part on a tester, see below

The least input for active operation was found with 30- and 60-cycle cold
starts from an empty Crec at 12 kOhm and mid code, with the extracted
active_switch (`make minimum`, records/minimum_input.toml, run on the
sources of commit 1481076, before the power cells were widened and drawn and
the phase generator changed; the search was not repeated since). At 215 uA both switches wake at every corner
(after 26, 23 and 12 cycles at tt, slow and fast) and the output reaches
0.93 V with a PCE of 92 to 96%. At 200 uA the typical part never wakes: the
pfets and the body diodes hold the output at 0.40 V, below the level at which
the comparators and the combiner's gate drive start to work, and the PCE is
24%. The slow part wakes at 200 uA and the fast one at 175 uA. At 215 uA
the typical output still moves by 0.55% over the last five of 60 cycles,
more than the 0.5% that the start-up testbench calls settled, while at
230 uA every corner settles within 60 cycles at 0.99 V with a PCE of 94 to
96%. So you should treat 230 uA at 12 kOhm, or an output of 0.99 V, as the
least input, and 215 uA as the edge at which the switches still wake. 

Below the 0.9 V supply range a rectifier that is already running holds on
only part of the way. Precharged runs at reduced Ip, 15 cycles each at
12 kOhm with every cell extracted (`make below`, records/below_range.toml,
sources of commit e9728b6), give the following over their last three
cycles.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Ip
     - lossless output
     - tt
     - slow
     - fast
   * - 200 uA
     - 0.87 V
     - runs, 0.86 V, PCE 94.3%
     - runs, 0.86 V, PCE 91.0%
     - runs, 0.86 V, PCE 95.7%
   * - 175 uA
     - 0.76 V
     - runs, 0.75 V, PCE 89.7%
     - runs, 0.74 V, PCE 81.0%
     - runs, 0.75 V, PCE 93.7%
   * - 150 uA
     - 0.65 V
     - runs, 0.63 V, PCE 78.0%
     - stops, falls to 0.37 V, PCE 27%
     - runs, 0.64 V, PCE 88.9%
   * - 125 uA
     - 0.55 V
     - stops, falls to 0.34 V, PCE 26%
     - stops, falls to 0.25 V, PCE 21%
     - runs, 0.53 V, PCE 77.5%

"Runs" means that each switch closed once in every half cycle and carried
nearly all of its forward charge with the gate on. "Stops" means that the
switches closed at most once in a cycle and often not at all, and the output
fell toward the passive level. No run showed a switch closing twice in a
half cycle. So you can count on active operation down to an output of about
0.74 V at every corner (175 uA at 12 kOhm), and down to about 0.63 V only
at tt and fast. Once the output has fallen, it restarts only above the least
input given above.

Performance
-----------

Every locked row of the specification holds at every corner and load. The
figures below come from the CI run of commit 8423004 (`signoff run` of the
five configurations, every verdict SIGNOFF PASS). `signoff run --release`
of commit e9728b6 gave the same verdicts and figures that differ only in
the fourth digit, except the quiescent draw (0.63 uA) and the model's
error (+0.07 points), before the finger merging stopped doubling the
diffusion of the phase generator's capacitors. In every
whole-circuit row all four cells are simulated from their extracted layouts
(capacitance only), the power cells with their fingers merged, and joined by
the SPICE top level with its estimated wire loads; "extracted circuit" in the
source column means this, and "extracted block" a testbench on one drawn
cell alone. The corners are tt (27 C), slow (ss, 0 C) and fast (ff, 70 C).
The whole circuit supplies itself, so its supply corners are the loads of 9,
12 and 15 kOhm, and block testbenches are forced at 0.9, 1.3 and 1.6 V
unless a row names other supplies.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 11 11 11 11

   * - row, condition
     - limit
     - source
     - tt
     - slow
     - fast
     - margin
   * - PCE, 12 kOhm (pce)
     - at least 72%
     - extracted circuit
     - 97.64%
     - 97.54%
     - 97.56%
     - 25.54 points
   * - VCE, 12 kOhm (vce)
     - at least 93%
     - extracted circuit
     - 97.64%
     - 97.49%
     - 97.72%
     - 4.49 points
   * - reverse charge, worst switch and cycle, 9 kOhm (reverse_charge)
     - at most 2%
     - extracted circuit
     - 2.2e-5%
     - 3.1e-5%
     - 4e-7%
     - 2.00 points
   * - the same, 12 kOhm
     - at most 2%
     - extracted circuit
     - 2.4e-5%
     - 3.3e-5%
     - 6e-7%
     - 2.00 points
   * - the same, 15 kOhm
     - at most 2%
     - extracted circuit
     - 2.5e-5%
     - 3.5e-5%
     - 8e-7%
     - 2.00 points
   * - gate pulses per switch and cycle, 9, 12 and 15 kOhm (function_corners)
     - exactly 1
     - extracted circuit
     - 1
     - 1
     - 1
     - none lost
   * - output after a cold start, 12 kOhm (function_typical)
     - at least 1.2 V at tt
     - extracted circuit
     - 1.297 V
     - 
     - 
     - 97 mV
   * - cycles to 90% from an empty Crec, 9 kOhm (startup)
     - at most 60
     - extracted circuit
     - 19
     - 19
     - 18
     - 41 cycles
   * - the same, 12 kOhm
     - at most 60
     - extracted circuit
     - 21
     - 21
     - 20
     - 39 cycles
   * - the same, 15 kOhm
     - at most 60
     - extracted circuit
     - 23
     - 24
     - 22
     - 36 cycles
   * - bias current 1 ms after 90% of vdd over settled, worst of both ramps, 0.9 V (bias_startup)
     - at least 90%
     - extracted block
     - 99.87%
     - 99.85%
     - 99.90%
     - 9.85 points
   * - the same, 1.3 V
     - at least 90%
     - extracted block
     - 99.97%
     - 99.98%
     - 99.97%
     - 9.97 points
   * - the same, 1.6 V
     - at least 90%
     - extracted block
     - 99.99%
     - 99.99%
     - 99.98%
     - 9.98 points
   * - trimmed offset, 10 samples, both comparators, 0.9 V (offset_trimmed)
     - within 3 mV
     - extracted circuit
     - -0.74 to +0.54 mV
     - -0.86 to +0.33 mV
     - -0.61 to +0.50 mV
     - 2.14 mV
   * - the same, 1.3 V
     - within 3 mV
     - extracted circuit
     - -0.53 to +0.48 mV
     - -0.55 to +0.40 mV
     - -0.35 to +0.83 mV
     - 2.17 mV
   * - the same, 1.6 V
     - within 3 mV
     - extracted circuit
     - -0.46 to +0.69 mV
     - -0.46 to +0.57 mV
     - -0.36 to +1.10 mV
     - 1.90 mV
   * - trimmed offset, block alone, 10 samples, 0.9 / 1.3 / 1.6 V (active_switch: offset_trimmed)
     - within 3 mV
     - extracted block
     - -0.47 to +0.71 mV
     - -0.41 to +0.68 mV
     - -0.61 to +0.78 mV
     - 2.22 mV
   * - untrimmed offset, 10 samples, both comparators (offset_untrimmed)
     - reported
     - extracted circuit
     - -3.64 to +2.32 mV
     - 
     - 
     - 
   * - trim reach used, mean and 3 sigma, comparator 1 (trim_reach_1)
     - within 1
     - extracted circuit
     - -0.55 to +0.45
     - 
     - 
     - 0.45
   * - the same, comparator 2 (trim_reach_2)
     - within 1
     - extracted circuit
     - -0.72 to +0.65
     - 
     - 
     - 0.28
   * - quiescent draw at 1.3 V (quiescent)
     - at most 8 uA at tt
     - extracted circuit
     - 0.61 uA
     - 
     - 
     - 7.39 uA
   * - model PCE less transistor PCE, 12 kOhm (model_pce)
     - within 3 points at tt
     - model, against the extracted circuit
     - +0.09 points
     - 
     - 
     - 2.91 points
   * - PCE, 12 kOhm, stretch (pce_stretch)
     - at least 80% at tt
     - extracted circuit
     - 97.64%
     - 
     - 
     - 17.64 points
   * - VCE, 12 kOhm, stretch (vce_stretch)
     - at least 97% at tt
     - extracted circuit
     - 97.64%
     - 
     - 
     - 0.64 points

Five own rows guard the gate coverage, the rise of the pins above the output
and the edges of the trimmed band, with the same sources.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 11 11 11 11

   * - row, condition
     - limit
     - source
     - tt
     - slow
     - fast
     - margin
   * - forward charge carried with the gate on, worst of 9, 12 and 15 kOhm (gate_coverage)
     - at least 95%
     - extracted circuit
     - 99.996%
     - 99.997%
     - 99.989%
     - 4.99 points
   * - rise of VIP, VIN, VDC1 and VDC2 above VREC, worst of 9, 12 and 15 kOhm (input_excess)
     - at most 100 mV
     - extracted circuit
     - 58.3 mV
     - 58.4 mV
     - 23.4 mV
     - 41.6 mV
   * - reverse charge, both codes three steps late (11), 15 kOhm (reverse_charge_late_code)
     - at most 2%
     - extracted circuit
     - 0.82%
     - 0.62%
     - 1.16%
     - 0.84 points
   * - gate pulses, both codes three steps early (5), 9 and 15 kOhm (function_early_code)
     - exactly 1
     - extracted circuit
     - 1
     - 1
     - 1
     - none lost
   * - forward charge with the gate on, codes three steps early, worst of 9 and 15 kOhm (gate_coverage_early_code)
     - at least 95%
     - extracted circuit
     - 99.96%
     - 99.97%
     - 99.94%
     - 4.94 points

Each drawn cell other than active_switch has its own row on the block
alone, with its next stage as the load.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 11 11 11 11

   * - row, condition
     - limit
     - source
     - tt
     - slow
     - fast
     - margin
   * - drop of each input pfet at 300 uA, gate drive 0.9 V (power_pmos: pfet_drop)
     - at most 12 mV
     - extracted block
     - 6.56 mV
     - 11.41 mV
     - 3.68 mV
     - 0.59 mV
   * - the same, 1.3 V
     - at most 12 mV
     - extracted block
     - 1.73 mV
     - 2.06 mV
     - 1.45 mV
     - 9.94 mV
   * - the same, 1.6 V
     - at most 12 mV
     - extracted block
     - 1.16 mV
     - 1.29 mV
     - 1.05 mV
     - 10.71 mV
   * - drop of each combiner pair at 300 uA, 1.0 V (combiner: pair_drop)
     - at most 30 mV
     - extracted block
     - 14.38 mV
     - 24.00 mV
     - 9.34 mV
     - 6.00 mV
   * - the same, 1.3 V
     - at most 30 mV
     - extracted block
     - 5.97 mV
     - 7.17 mV
     - 5.02 mV
     - 22.83 mV
   * - the same, 1.6 V
     - at most 30 mV
     - extracted block
     - 4.00 mV
     - 4.44 mV
     - 3.61 mV
     - 25.56 mV
   * - non-overlap of P1B and P2B, both ways, 0.9 V (phase_gen: nonoverlap)
     - 0.3 to 5 us
     - extracted block
     - 2.48 to 2.54 us
     - 3.99 to 4.03 us
     - 1.42 to 1.44 us
     - 0.97 us
   * - the same, 1.3 V
     - 0.3 to 5 us
     - extracted block
     - 1.14 us
     - 1.53 to 1.54 us
     - 0.67 to 0.73 us
     - 0.37 us
   * - the same, 1.6 V
     - 0.3 to 5 us
     - extracted block
     - 0.78 to 0.81 us
     - 0.98 to 1.00 us
     - 0.52 to 0.63 us
     - 0.22 us

Every configuration also gave zero DRC errors (KLayout's and Magic's rules),
an LVS match and a capacitance-only extraction, and every planted fault was
caught: the start-up pull-down with its gate on VDD (quiescent), the
start-up pull-down left off PB (bias_startup), the combiner switches drawn
and entered with 2 fingers instead of 28 (vce, 92.69% at tt and 91.72% at
slow in a run of the fault, which also moves the model's combiner
resistance), the over-tall Kelvin jumper of active_switch, MP2's well ring
contacted on the wrong side in power_pmos, MP11's well ring tied to VDC1 in
the combiner and the NAND cross-coupling taken from the own half in the
phase generator (each caught by LVS).

Efficiency against load and Ip
------------------------------

The loss model (renflux/model.py) computes one half cycle of the rectifier
from its equations: the flip of Cp between the two outputs, the transducer
current with the output clamping it, the drop and conduction loss of the
switch, the pfet, the combiner pair and the wires, the reverse charge from
the trip point and turn-off delay, the body-diode share after an early
turn-off, the turn-on undershoot, the quiescent draw and the combiner's gate
charge. It solves for the output at which each half cycle's charge feeds the
load and the draw. Its parameters come from block simulations made in the
same run at the same corner: drops of power_pmos and the combiner against
supply and current, the on-resistance, trip point and delays of the extracted
active_switch from a drain ramp driven as the transducer drives it, the
switch's body diode, and the control draw from the quiescent testbench.

At tt and 12 kOhm the model's testbench (in the CI run above, with every
cell extracted) gives the split below. The model's PCE is 97.73% against
97.64% from the transistor transient of the same run, so it errs by
+0.09 points (row model_pce, limit 3 points). Its VCE is 97.96% against
97.64%.

.. list-table::
   :header-rows: 1

   * - share of the input power (model, tt, 12 kOhm)
     - points
   * - output (PCE)
     - 97.73
   * - nfet switch conduction (65 Ohm)
     - 1.19
   * - quiescent draw of the control (0.61 uA)
     - 0.55
   * - combiner pair conduction (20 Ohm at 200 uA)
     - 0.37
   * - pfet conduction (5.9 Ohm at 200 uA)
     - 0.11
   * - top-level wires (3.5 Ohm)
     - 0.06
   * - turn-on undershoot (5.0 us turn-on delay)
     - 0.001
   * - combiner gate charge
     - 0.0003
   * - reverse charge and body diode after an early turn-off
     - 0 (trip point -1.10 mV, turn-off delay 29 us: the switch opens with forward current still flowing)

The conduction losses dominate, and the switch's share is the price of its
deliberately small size (see the changes from the published design).

`make sweeps` runs the model over the load (5 to 30 kOhm at 300 uA) and
over Ip (100 to 600 uA at 12 kOhm) at each corner, with the parameters of
the model testbench at that corner, and checks it against the efficiency
testbench on transistors (extracted active_switch) at both ends and the
middle of each sweep. Each transistor run starts at the model's output, and
the record keeps the drift of the output over its measured cycles. The
figures below come from the `make sweeps` run on the sources of commit
1481076 (records/sweeps.toml). A model point takes about 1 s, a transistor
run 30 to 160 s of CPU.

.. list-table::
   :header-rows: 1

   * - point
     - output (transistors)
     - model PCE less transistors, tt / slow / fast
     - model VCE less transistors, tt / slow / fast
   * - 17.5 kOhm, 300 uA
     - 1.59 V
     - +0.03 / -0.00 / +0.04 points
     - +0.01 / +0.01 / +0.01 points
   * - 30 kOhm, 300 uA
     - 1.98 V
     - +0.01 / +0.02 / +0.09 points
     - +0.02 / +0.01 / +0.02 points
   * - 350 uA, 12 kOhm
     - 1.52 V
     - -0.01 / -0.01 / +0.03 points
     - +0.01 / +0.00 / +0.01 points
   * - 600 uA, 12 kOhm
     - 2.61 V
     - +0.00 / +0.03 / +0.03 points
     - +0.03 / +0.03 / +0.03 points
   * - 5 kOhm, 300 uA
     - 0.70 to 0.72 V
     - -0.79 / +1.29 / -0.56 points
     - -0.62 / +13.42 / -0.57 points
   * - 100 uA, 12 kOhm
     - 0.18 to 0.33 V, falling
     - +3.14 / +0.09 / +3.23 points
     - +2.43 / +0.94 / +3.85 points

Wherever the switches work, the model agrees with the transistors within
0.1 point. Two kinds of point lie outside the operating conditions and
agree less well. At 5 kOhm the output is 0.70 to 0.72 V, below the 0.9 V supply
range: at slow each switch closes twice a cycle, which the model does not
describe, and the spike of the second closing sets the transistors' peak
input, so their VCE reads 13 points lower. At 100 uA the rectifier is
passive, its output was still falling by 6 to 7% over the measured cycles,
and the model's passive description (switch as its body diode) errs by up to
3.2 points. The points at 30 kOhm and 600 uA lie above 1.8 V, beyond the
rating of the 1.8 V devices, and show the model's range only.

The Ip sweep shows the rectifier already running. Below about 200 uA the
model keeps the switches active as long as the output stays above the
least supply at which the switch works, but from an empty Crec the
rectifier does not wake below 215 uA (see the operating conditions).

.. image:: sweep_load.png

.. image:: sweep_ip.png

Comparator noise
----------------

The comparator's input-referred noise is an estimate. ngspice has no
periodic noise analysis and its devices are silent in transient, so the
estimate is a .noise analysis of the first stage (the common-gate pair MN5,
MN6 with its cascodes and loads) on the schematic, with the drain held at the
stage's DC trip point and mid code. The output noise at the first stage's
output is integrated from 1 Hz to 100 MHz, where the stage's own pole limits
it, and referred to the drain by the stage's low-frequency gain
(benches/blocks/comparator_noise.sp, run by `make noise` and at slow and
fast on the sources of commit 1481076).

.. list-table::
   :header-rows: 1

   * - figure (estimate, schematic)
     - tt
     - slow
     - fast
   * - first-stage gain, drain to stage output
     - 1240
     - 683
     - 1413
   * - first-stage bandwidth
     - 7.7 kHz
     - 8.5 kHz
     - 2.6 kHz
   * - input-referred density at 1 kHz
     - 358 nV/sqrt(Hz)
     - 415 nV/sqrt(Hz)
     - 367 nV/sqrt(Hz)
   * - integrated input-referred noise, 1 Hz to 100 MHz
     - 39 uV rms
     - 48 uV rms
     - 31 uV rms
   * - the same from 120 Hz up
     - 37 uV rms
     - 46 uV rms
     - 27 uV rms

Flicker noise of the input pair and its bias diodes dominates below about
1 kHz, and a thermal floor of about 230 nV/sqrt(Hz) takes over above
10 kHz. Even at six times the worst estimate (0.29 mV), the noise stays
inside the 0.5 mV spare of the trimmed-offset budget, under a third of the
1 mV trim step and under a tenth of the 3 mV limit, so it moves neither the
code choice nor the reverse charge.

Trim procedure
--------------

Each comparator's offset is trimmed once per part, at 27 C, with VREC forced
at 1.3 V. The trim DAC steers current between the comparator's two input
branches. One code step moves the trip point by about 1.0 mV, and the reach
is about -8 to +7 mV around mid code. The target of every trim is the design
threshold, -0.5864 mV, which is the trip point at mid code of a part with no
mismatch at typical, 27 C and 1.3 V. It sits below zero by design, so that a
part trimmed to the late edge of its band still opens before the reverse
current grows.

Conditions and connections:

.. list-table::
   :header-rows: 1

   * - pin
     - forced or read
   * - VREC
     - forced at 1.3 V through at most 1 Ohm, with 10 uF on the pin
   * - drain of the comparator under test (VIN for comparator 1, VIP for comparator 2)
     - forced from a source of at most 2 Ohm, and read by a separate Kelvin sense line at the pin, because the switch draws current once it closes
   * - the other input
     - held at VREC, so that its switch stays open and the combiner and pfets carry no current
   * - TRIM pins of the comparator under test
     - set to the code being read; the other comparator's pins at mid code 1000
   * - GATE of the comparator under test
     - read at VREC / 2 through a buffer of well under 0.1 pF, because the comparator's output stage is sized to drive only the switch gate (the trim testbench loads GATE with 5 fF)

Each read measures the trip point at one code:

1. Arm the re-arm latch: hold the drain at VREC for 20 us.
2. Step the drain within 1 us to the hold level, 8 mV below the trip point
   that you expect at that code, and never above -10 mV. GATE must rise and
   stay high for the 150 us hold. A falling GATE edge in the hold fails the
   read.
3. Ramp the drain up at 20 mV per ms to 3 mV above the expected trip point
   (8 mV at mid code, where nothing is known yet, and 0.3 mV more for every
   code between the one read and the nearest code already read).
4. Record the drain voltage at the pin at the falling edge of GATE. A read
   with more than one falling edge fails. With no edge, repeat the read once
   with the ramp running to 25 mV above the design threshold, and fail the
   part if GATE still does not fall.

The code is chosen as follows:

1. Read mid code (8) and take the untrimmed offset as its trip point less
   the design threshold.
2. Start at the code that the offset predicts at 1 mV a step, and read
   neighbouring codes until two adjacent codes bracket the design
   threshold. Choose the one whose trip point lies nearer.
3. Read the end code that corrects the offset (0 for a positive offset, 15
   for a negative one), so that the reach used is recorded.
4. Trim comparator 1, then comparator 2, and write both codes to the part's
   TRIM pins (or to the fuses of the chip that holds the IP).

Fail the part if any of these holds:

.. list-table::
   :header-rows: 1

   * - test
     - limit
   * - a read fails (edge in the hold, more than one edge, or none after the repeat)
     - none allowed
   * - the design threshold lies beyond code 0 or code 15
     - none allowed (offset beyond the reach)
   * - trimmed trip point at 27 C and 1.3 V, from the design threshold
     - within 0.75 mV (half a step and the test's resolution)
   * - step between the two bracketing codes
     - 0.8 to 1.2 mV

A read holds the drain for about 1 ms (20 us armed, 150 us held and about
0.8 ms of ramp). A comparator takes three to six reads, so a part needs
about 12 ms of forcing at most, plus the tester's settling for each force.
The same steps run in renflux/trim.py, which the sign-off runs as the trim
testbench on the whole rectifier and, in its block mode, on one extracted
active_switch. Over 100 mismatch samples at tt, 27 C and 1.3 V (the
`make mismatch` run of commit 2cdbae9, extracted core) the untrimmed
offset had a sigma of 1.26 mV, every sample trimmed, and the trimmed offset
lay between -0.66 and +0.52 mV.

The trim holds across temperature and supply, because the input stage runs
in weak inversion. The code chosen at 27 C and 1.3 V keeps the trip point
within 3 mV of the design threshold from 0 to 70 C and from 0.9 to 1.6 V
(see the performance table).

Layout
------

.. image:: layout.png

The four drawn cells at one scale, left to right: active_switch, power_pmos,
combiner and phase_gen (written by `make layout-png`). Each is drawn by its
own Magic script in layout/, with a p-tap guard ring on VSS and its pins on
the boundary. Both switches are instances of active_switch, so the drawn
cells add up to 26943 um2 (0.027 mm2). The cells are joined by the SPICE top
level, whose wires carry estimated loads. The areas are the figures
CELL.area_um2 of the release run of commit e9728b6.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - cell
     - area
     - drawing
   * - active_switch
     - 9802 um2
     - the switch with its output stage and re-arm latch (left, with the timer capacitor), the comparator's reference and input stage (middle, ABBA input row, interdigitated loads) and the trim DAC's unit array (right)
   * - power_pmos
     - 1569 um2
     - MP1 and MP2 as 48 fingers of 20 um side by side, each in its own n-well tied to its own output, metal2 straps doubled on metal3, the gates crossing over to the other input
   * - combiner
     - 1646 um2
     - the four 28-finger switches in one n-well on VREC, the two pairs mirrored about the VREC spine, each MID strap straight across its pair
   * - phase_gen
     - 4124 um2
     - the two accumulation capacitors along the bottom, one row of small devices above them with the two halves mirrored, and the snake resistors of each half at its outer end

Changes from the published design
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - part
     - published (65 nm)
     - here (SKY130), and why
   * - comparator output
     - two inverters to the switch gate
     - a re-arm latch ahead of the inverters lets each switch close once per half cycle. When a comparator opens its switch with forward current still flowing, the rest of the current drags the drain back below the trip point, and a plain comparator closes the switch again many times. The latch ignores a falling gate edge for about 92 us after turn-on (blanking), so that a dropout right at turn-on can close the switch again, and it re-arms only while the drain is high and the comparator itself reads off.
   * - combiner
     - four pfets on two pulses, wiring not given
     - each phase is a back-to-back pair in series (MP11 with MP13, MP12 with MP14), with every well on VREC, so that no body diode conducts from VREC into an idle output and each gate's coupling to its well lands on the stiff output rather than on the floating VDC1 or VDC2
   * - offset trim
     - none
     - a 4-bit binary-weighted current DAC per comparator steers 15 units between the two input branches. A built-in skew of one unit, nulled at mid code, makes it correct either sign, and three more skew units place the design threshold 0.59 mV below zero
   * - comparator bias
     - diode-connected bias (MN3, MN4) from the supply
     - a self-biased beta-multiplier reference (about 55 nA a branch) with a start-up leg, so that the bias and the weak-inversion trim step hold from 0.9 to 1.6 V
   * - switch and pfet sizes
     - nfet 128 um, pfet 16 um, L = 65 nm
     - nfet_01v8_lvt switch 15.5 um (65 Ohm at 1.3 V), pfets 960 um and combiner devices 560 um, all at L = 0.15 um, so that each pfet drops at most 12 mV with 0.9 V of gate drive and each combiner pair at most 30 mV at 1.0 V, at 300 uA and every corner. The switch is kept small on purpose: its on-resistance turns a trip-point error into a current, so a smaller switch gives finer timing, and at 65 Ohm a 3 mV trim residual costs under 2% of reverse charge
   * - phase generator
     - two pulses derived from the input cycle
     - a cross-coupled NAND pair with RC delay chains, driven from VIP and VIN through input stages that trip at 0.58 to 0.73 VDD, so that a phase engages before the rising input reaches VREC. Each output turns its pair off through a 440 kOhm poly resistor, a 1 us edge, so that the pair drains its channel charge into VREC while it still conducts; a fast edge kicked the floating transducer 0.25 to 0.41 V above VREC. The non-overlap is 0.5 to 4 us over corners and supplies

What is not covered
-------------------

- The flip-capacitor stage that would recycle Cp's charge is later work.
- The cells are drawn, but the whole IP is not yet one drawn cell: the wires
  between the cells are estimated loads in the SPICE top level.
- VREC has no limit yet. With the load off or a strong input it rises past
  the 1.8 V rating of the devices; the over-voltage clamp is later work.
- The comparator noise is an estimate from .noise, because ngspice has no
  periodic noise analysis and its devices are silent in transient.
- The loss model reads the trip point and delays at 1.3 V and uses them at
  every output, and it assumes that both half cycles are alike.
- Points of the sweeps above 1.8 V of output lie beyond the rating of the
  1.8 V devices and are shown for the model's range only.
