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
     - set by the source and the load; above the range the clamp holds it at 1.70 to 1.73 V, below the 1.8 V rating of the 1.8 V devices
   * - transducer current Ip at 120 Hz, Cp 130 nF, Rp 1 MOhm
     - 300 uA nominal, up to 1 mA
     - at least 230 uA at 12 kOhm for active operation from an empty Crec, see below
   * - load Rrec
     - 9 to 15 kOhm at 300 uA, up to an open output with the clamp
     - above about 21 kOhm at 300 uA the clamp takes the surplus (model sweep at every corner)
   * - storage capacitor Crec
     - 10 uF
     - sets a ripple of about 20 mV at 12 kOhm (by hand)
   * - junction temperature
     - 0 to 70 C
     -
   * - trim pins
     - tied to VREC or VSS, directly or through up to 100 kOhm
     - the codes are read once per part on a tester, see below

The least input for active operation was found with 30- and 60-cycle cold
starts from an empty Crec at 12 kOhm and mid code, with every cell extracted
and the clamp in (`make minimum`, records/minimum_input.toml, sources of
commit ca0020f). Both switches wake from 200 uA at tt, from 230 uA at slow
and from 175 uA at fast. At 215 uA the slow part stays passive at 0.51 V,
below the level at which its control starts to work, while tt and fast
settle at 0.93 V with a PCE of 96%. At 230 uA every corner wakes and reaches
0.99 V with a PCE of 95 to 97%, but the slow part, which wakes only at
cycle 30, still moves by 0.63% over the last five of 60 cycles, more than
the 0.5% that the start-up testbench calls settled. So you should treat
230 uA at 12 kOhm, or an output of about 0.99 V, as the edge at which the
switches still wake at every corner, and allow more than 60 cycles to settle
there at slow. An earlier search, on the circuit before the power cells were
drawn and the clamp added, gave 215 uA to wake and 230 uA to settle.

Below the 0.9 V supply range a rectifier that is already running holds on
only part of the way. Precharged runs at reduced Ip, 15 cycles each at
12 kOhm with every cell extracted and the clamp in (`make below`,
records/below_range.toml, sources of commit ca0020f), give the following
over their last three cycles. Every figure equals that of the run before
the clamp was added, to the digits shown.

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

Every locked row of the specification holds at every corner and load, with
the clamp in. The CI run of commit e53a2a5 (`.ci/run` in a fresh clone,
`signoff run` of the six configurations) gave SIGNOFF PASS for
active_switch, power_pmos, combiner, phase_gen and clamp, and SIGNOFF OPEN
for renflux, whose only failing row is the clamp's own cold-start pin row
listed in signoff/pending (see the output clamp below). Its figures for the
rows of the specification agree with the detailed table below, which comes
from the earlier CI run of commit 8423004, before the clamp, within
0.06 points of PCE and VCE and 0.01 uA of the quiescent draw, and its
start-up takes 17 to 25 cycles; the next section gives the run of commit
e53a2a5 row by row.

The figures of the detailed table come from the CI run of commit 8423004 (`signoff run` of the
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

Performance with the clamp
--------------------------

Each row's worst and best figures over its loads, supplies and samples in
the CI run of commit e53a2a5, every cell from its extracted layout
(capacitance only) and joined by the SPICE top level ("extracted circuit"),
or one extracted cell alone ("extracted block").

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 13 13 14

   * - row
     - limit
     - source
     - tt
     - slow
     - fast
   * - PCE, 12 kOhm (pce)
     - at least 72%
     - extracted circuit
     - 97.63%
     - 97.53%
     - 97.50%
   * - VCE, 12 kOhm (vce)
     - at least 93%
     - extracted circuit
     - 97.64%
     - 97.49%
     - 97.73%
   * - reverse charge, 9 to 15 kOhm (reverse_charge)
     - at most 2%
     - extracted circuit
     - 2.5e-5%
     - 3.5e-5%
     - 8e-7%
   * - gate pulses per switch and cycle, 9 to 15 kOhm (function_corners)
     - exactly 1
     - extracted circuit
     - 1
     - 1
     - 1
   * - output after a cold start, 12 kOhm (function_typical)
     - at least 1.2 V at tt
     - extracted circuit
     - 1.297 V
     -
     -
   * - cycles to 90%, 9 to 15 kOhm (startup)
     - at most 60
     - extracted circuit
     - 19 to 23
     - 22 to 25
     - 17 to 22
   * - bias current after ramps, 0.9 to 1.6 V (bias_startup)
     - at least 90%
     - extracted block
     - 99.87%
     - 99.85%
     - 99.90%
   * - trimmed offset, 10 samples, 0.9 to 1.6 V (offset_trimmed)
     - within 3 mV
     - extracted circuit
     - -0.74 to +0.69 mV
     - -0.86 to +0.57 mV
     - -0.61 to +1.10 mV
   * - trimmed offset, block alone, 0.9 to 1.6 V (active_switch: offset_trimmed)
     - within 3 mV
     - extracted block
     - -0.47 to +0.71 mV
     - -0.41 to +0.68 mV
     - -0.61 to +0.78 mV
   * - trimmed offset, block alone, 1.8 V (active_switch: offset_trimmed_1v8, own row)
     - within 3 mV
     - extracted block
     - -0.26 to +0.81 mV
     - -0.24 to +0.79 mV
     - -0.41 to +0.86 mV
   * - quiescent draw at 1.3 V, the clamp's detector included (quiescent)
     - at most 8 uA at tt
     - extracted circuit
     - 0.62 uA
     -
     -
   * - model PCE less transistor PCE, 12 kOhm (model_pce)
     - within 3 points at tt
     - model against extracted circuit
     - +0.09 points
     -
     -
   * - non-overlap of P1B and P2B, 0.9 to 1.6 V / 1.8 V (phase_gen: nonoverlap, own row)
     - 0.3 to 5 us
     - extracted block
     - 0.78 to 2.54 / 0.71 to 0.73 us
     - 0.98 to 4.03 / 0.91 to 1.00 us
     - 0.52 to 1.44 / 0.57 to 0.60 us
   * - highest VREC, 1 mA cold start into 10 MOhm (clamp_coldstart_vrec, own row)
     - at most 1.8 V
     - extracted circuit
     - 1.722 V
     - 1.731 V
     - 1.722 V
   * - highest pin, the same (clamp_coldstart_pin_max, own row)
     - at most 1.95 V
     - extracted circuit
     - 1.788 V
     - 1.750 V
     - 1.738 V
   * - lowest pin, the same (clamp_coldstart_pin_min, own row)
     - at least -0.8 V
     - extracted circuit
     - -0.822 V, missed
     - -0.902 V, missed
     - -0.741 V
   * - highest VREC / pin and lowest pin, 1 mA into 9 kOhm (clamp_9k_*, own rows)
     - 1.8 V / 1.95 V / -0.8 V
     - extracted circuit
     - 1.721 / 1.769 / -0.052 V
     - 1.729 / 1.759 / -0.052 V
     - 1.721 / 1.737 / -0.052 V
   * - highest VREC, 450 uA into 15 kOhm and 300 uA into 40 kOhm (clamp_15k_vrec, clamp_40k_vrec, own rows)
     - at most 1.8 V
     - extracted circuit
     - 1.717 V
     - 1.723 V
     - 1.720 V
   * - gate pulses, the same two cases (clamp_15k_gate_pulses, clamp_40k_gate_pulses, own rows)
     - exactly 1
     - extracted circuit
     - 1
     - 1
     - 1
   * - forward charge with the gate on, the same two cases (own rows)
     - at least 95%
     - extracted circuit
     - 99.88%
     - 99.995%
     - 99.88%
   * - reverse charge, codes 11, 450 uA into 15 kOhm (clamp_late_code_reverse, own row)
     - at most 2%
     - extracted circuit
     - 0.51%
     - 0.41%
     - 0.69%

The CI run of commit e53a2a5 also caught all nine planted faults: the three
of the whole circuit listed below (quiescent, bias_startup, vce), the
clamp's trim pins wired in the reverse bit order at the top level, which the
row clamp_9k_vrec catches, and one layout slip in each of the five drawn
cells, the clamp's being one trim unit of bit 0 joined to bit 1's switch
(each caught by LVS).

Output clamp
------------

The clamp keeps VREC, and with it every pin, below the 1.8 V rating of the
devices when the transducer delivers more than the load takes. Its detector
compares a tap of VDDC with a reference. The reference is a two-transistor
cell: eight native nfets in series with their gates on VSS leak into a
thick-oxide diode, which settles at about 0.34 V and moves by at most 5 mV
from 0 to 70 C; it needs no start-up and draws a few nA. The tap is the
bottom of a stack of five identical lvt pfets, each in its own n-well tied
to its own source, so it is VDDC / 5 at any temperature and process. An lvt
pfet pair in weak inversion compares the two, with a mirror of identical
units whose ratio is the trim (see the trim procedure), and a second stage
of the same unit device trips where the pair balances. A Schmitt trigger
drives the shunt's gate and CLAMP, and while clamped one more diode unit
joins the mirror, which gives the release its 10 to 18 mV of hysteresis.
The shunt is an 8 um nfet (four 2 um fingers) from VREC to VSS.

Below 0.9 V the whole clamp draws at most 54 nA at any corner, at 1.3 V and
typical 11 nA (counted in the quiescent draw), and while VREC ramps up in
10 us or 10 ms the shunt passes at most 9 nA. Once VREC passes the onset,
the shunt sinks 2.6 to 3.4 mA, more than the transducer's 1 mA peak, so
VREC falls to the release, the shunt lets go, and VREC rises again: it
cycles in a band of about 14 mV just below 1.72 V for as long as the surplus
lasts, and CLAMP pulses with it. With Ip up to 1 mA and the load from 9 kOhm
to an open output, VREC stays at or below 1.731 V and the pins at or below
1.788 V at every corner.

The clamp's own rows, on the extracted cell alone (signoff/clamp.toml, CI
run of commit e53a2a5, 10 mismatch samples where the row says so):

.. list-table::
   :header-rows: 1
   :widths: 40 16 14 15 15

   * - row
     - limit
     - tt
     - slow
     - fast
   * - onset after trim at 27 C, VREC at which the shunt first sinks 10 uA on a 2 V/s rise, 10 samples (onset)
     - 1.66 to 1.78 V
     - 1.713 to 1.733 V over all three corners
     - ss at 70 C: 1.714 to 1.727 V
     - ff at 0 C: 1.707 to 1.729 V
   * - release on the 2 V/s fall, 10 samples (release)
     - at least 1.63 V
     - from 1.697 V over all three corners
     - ss at 70 C: from 1.698 V
     - ff at 0 C: from 1.695 V
   * - onset less release (hysteresis)
     - at most 30 mV
     - 12.0 to 17.4 mV over all three corners
     - ss at 70 C: up to 17.6 mV
     - ff at 0 C: up to 16.0 mV
   * - trim code of the part without mismatch (trim_code_*)
     - 13 / 21 / 7
     - 13
     - 21
     - 7
   * - delay to the shunt's 10 uA and to CLAMP, step 1.60 to 1.80 V and back (onset_delay, release_delay and the flag's)
     - at most 100 us
     - 17.6 to 61.0 us over all three corners, longest at slow
     -
     -
   * - shunt current at 1.63 V, detector held clamped (shunt_current)
     - at least 1.1 mA
     - 2.92 to 3.42 mA over all three corners
     - ss at 70 C: 2.64 mA
     -
   * - largest shunt current during 10 us and 10 ms ramps to 1.6 V (ramp_shunt_*)
     - at most 100 nA
     - 7.2 nA
     - 9.0 nA
     - 4.6 nA
   * - whole draw from 0.2 to 0.9 V (draw_low)
     - at most 100 nA
     - up to 54 nA over all three corners, at fast
     -
     -
   * - draw at 1.3 V (draw_1v3)
     - at most 200 nA at tt
     - 11.3 nA
     -
     -
   * - area (clamp.area_um2)
     - reported
     - 3128 um2
     -
     -

One own row is not met. In a 1 mA cold start into an open load the lowest
pin reaches -0.822 V at tt and -0.902 V at slow against -0.8 V (met at fast,
-0.741 V). Before the control wakes, the whole current returns through the
body diode of the idle switch, which alone drops 0.84 V at 0.8 mA and 0 C,
and when the phase generator wakes near 0.6 V of output the combiner closes
while VDC1 stands 0.7 V above VREC, so Cp discharges and up to 3 mA more
flows through that diode. The row stands in signoff/pending; the weak-input
step, which drives each switch from the opposite input before the control
wakes, returns that current through the switch channel.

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

At tt and 12 kOhm the model's testbench (in the CI run of commit e53a2a5,
with every cell extracted) gives the split below. The model's PCE is 97.71%
against 97.63% from the transistor transient of the same run, so it errs by
+0.09 points (row model_pce, limit 3 points). Its VCE is 97.96% against
97.64%. The model also holds the clamp: from the clamp's block simulation at
the same corner and nominal code it takes the onset (1.716 V at tt), the
release (1.703 V) and the shunt's current (3.5 mA), and where the half
cycle's charge balance would put the output above the band, it holds the
output at the band's middle and counts the surplus as the clamp's loss.

.. list-table::
   :header-rows: 1

   * - share of the input power (model, tt, 12 kOhm)
     - points
   * - output (PCE)
     - 97.71
   * - nfet switch conduction (65 Ohm)
     - 1.19
   * - quiescent draw of the control, the clamp's detector included (0.62 uA)
     - 0.56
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
   * - clamp (output below the onset)
     - 0
   * - reverse charge and body diode after an early turn-off
     - 0 (trip point -1.10 mV, turn-off delay 29 us: the switch opens with forward current still flowing)

The conduction losses dominate, and the switch's share is the price of its
deliberately small size (see the changes from the published design).

`make sweeps` runs the model over the load (5 kOhm to an open output of
10 MOhm at 300 uA) and over Ip (100 uA to 1 mA at 12 kOhm) at each corner,
with the parameters of the model testbench at that corner, and checks it
against the efficiency testbench on the extracted circuit at both ends and
the middle of each sweep. Each transistor run starts at the model's output,
but at most at 1.55 V, and runs until the model's output is reached and
three cycles more. The figures below come from the `make sweeps` run on the
sources of commit ca0020f (records/sweeps.toml). A model point takes about
1 s, a transistor run 60 to 400 s of CPU.

.. list-table::
   :header-rows: 1

   * - point
     - VREC (transistors)
     - model VREC less transistors
     - model PCE less transistors, tt / slow / fast
     - model VCE less transistors, tt / slow / fast
   * - 5 kOhm, 300 uA
     - 0.71 to 0.72 V
     - -1.7 to +11.8 mV
     - -0.99 / -0.47 / -0.47 points
     - -0.95 / +0.09 / -0.55 points
   * - 30 kOhm, 300 uA (clamped)
     - 1.700 to 1.701 V
     - +4.4 to +7.6 mV
     - +11.46 / -3.17 / -13.39 points
     - +0.64 / +0.86 / +0.31 points
   * - 10 MOhm, 300 uA (clamped)
     - 1.696 to 1.707 V
     - +4.2 to +17.4 mV
     - +10.32 / +2.10 / -12.07 points
     - +0.69 / +0.68 / +0.62 points
   * - 100 uA, 12 kOhm
     - 0.23 to 0.34 V, falling
     - +42 to +55 mV
     - +3.28 / +0.92 / +2.74 points
     - +1.42 / +1.00 / +4.96 points
   * - 450 uA, 12 kOhm (clamped)
     - 1.694 to 1.697 V
     - +5.1 to +8.9 mV
     - +0.05 / +5.46 / +3.82 points
     - +0.59 / +0.91 / +0.53 points
   * - 1 mA, 12 kOhm (clamped)
     - 1.701 to 1.706 V
     - +2.4 to +5.7 mV
     - +0.73 / +2.33 / -1.98 points
     - +0.83 / +1.05 / +0.58 points

The clamp takes over at about 21 kOhm at 300 uA, and just above 300 uA at
12 kOhm, at every corner. From there on VREC stays in the clamp's band, and
the model places it within 18 mV of the transistors. The PCE of a clamped
point is the load's small share of a large input and is read over only two
or three cycles, while VREC cycles through the clamp's band of about 14 mV.
The energy that Crec gains or loses over the measured cycles is then of the
same order as the load's, so the PCE of a single
clamped run moves by several points with the window, and the model's PCE
there agrees only within about 13 points (at 10 MOhm the transistors' PCE
even reads negative at tt and slow). The model's VCE agrees within
1.1 points at every clamped point. At 5 kOhm and at 100 uA the output is
below the 0.9 V supply range: at 5 kOhm the model agrees within 1 point, and
at 100 uA the rectifier is passive, its output still falling by 5 to 7% over
the measured cycles, and the model's passive description errs by up to
3.3 points. The operating range of Ip and the load now reaches 1 mA and an
open output, because the clamp keeps VREC and the pins below their rating
there.

The Ip sweep shows the rectifier already running. Below about 200 uA the
model keeps the switches active as long as the output stays above the
least supply at which the switch works, but from an empty Crec the
rectifier does not wake below 230 uA at every corner (see the operating
conditions). The shaded bands in the lower right plot of each figure are the
clamp's band (release to onset) at each corner, from the model testbench.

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

A read holds the drain for about 1 ms (20 us armed, 150 us held and about
0.8 ms of ramp). A comparator takes three to six reads, so a part needs
about 12 ms of forcing at most, plus the tester's settling for each force.
The same steps run in renflux/trim.py, which the sign-off runs as the trim
testbench on the whole rectifier and, in its block mode, on one extracted
active_switch. Over 100 mismatch samples at tt, 27 C and 1.3 V (the
`make mismatch` run of commit 2cdbae9, extracted core) the untrimmed
offset had a sigma of 1.26 mV, every read succeeded, the chosen codes lay
from 5 to 12, and the trimmed offset lay between -0.66 and +0.52 mV, so no
sample met a fail test.

The trim holds across temperature and supply, because the input stage runs
in weak inversion. The code chosen at 27 C and 1.3 V keeps the trip point
within 3 mV of the design threshold from 0 to 70 C and from 0.9 to 1.6 V
(see the performance table).

Clamp onset trim
~~~~~~~~~~~~~~~~

The clamp's onset is trimmed in the same 27 C step, after the comparators.
The code on TRIMC[4:0] sets 8 + code output units of the detector's mirror
against 20 diode units, so the onset rises with the code, by about 16 mV a
step at code 0 and 5 mV at code 31 (about 8 mV near the nominal code 13).
The target is 1.72 V, the middle of the 1.66 to 1.78 V window.

.. list-table::
   :header-rows: 1

   * - pin
     - forced or read
   * - VREC
     - forced through at most 1 Ohm, with 1 uF or more on the pin
   * - VIP, VIN
     - held at VREC, so that no switch or pfet conducts
   * - TRIMC[4:0]
     - set to the code being read
   * - CLAMP
     - read at VREC / 2, loaded by at most 50 fF

Each read ramps VREC up at 20 V/s (at most) from 1.40 V, or from 60 mV below
the onset that the nearest code already read predicts, and records VREC at
the rising edge of CLAMP; a read with more than one rising edge fails. A
ramp this slow reads within about 1 mV of a static read. The code is chosen
by a binary search over the five bits and then the nearer of the two codes
that bracket 1.72 V, so a part takes five to seven reads of about 10 ms
each. Fail the part if the target lies beyond code 0 or 31 or if the chosen
code's onset lies more than 10 mV from 1.72 V. The same steps run in
renflux/clamp.py, which the clamp's sign-off runs at every corner and
mismatch sample. Over 100 mismatch samples at tt and 27 C (`make
clamp-mismatch`, records/clamp_mismatch.toml, sources of commit ca0020f,
extracted clamp) the codes spread from 9 to 18 (sigma 1.6), and the trimmed
onset lay between 1.710 and 1.727 V, the release between 1.695 and 1.714 V
and the hysteresis between 10.5 and 17.4 mV.

Layout
------

.. image:: layout.png

The five drawn cells at one scale, left to right: active_switch, power_pmos,
combiner, phase_gen and clamp (written by `make layout-png`). Each is drawn
by its own Magic script in layout/, with a p-tap guard ring on VSS and its
pins on the boundary. Both switches are instances of active_switch, so the
drawn cells add up to 30071 um2 (0.030 mm2). The cells are joined by the
SPICE top level, whose wires carry estimated loads. The areas are the
figures CELL.area_um2 of the CI run named in the performance section.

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
   * - clamp
     - 3128 um2
     - the thick-oxide reference diode along the bottom, the detector's mirror as one array of identical units with the bits spread about its centre and dummies around it, the MIM capacitor above it, the row of eight natives, the five divider pfets in their own wells, the input pair in one well (dummy, A, B, B, A, dummy), and the control with the shunt in the top right corner next to the VREC and VSS pins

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
   * - output clamp
     - none
     - a shunt from VREC to VSS with a trimmed onset of 1.72 V and a CLAMP flag, because SKY130's 1.8 V devices would otherwise see up to the transducer's open-circuit amplitude with a light load or a strong input. The reference is a leakage-based two-transistor cell and the divider a stack of matched pfets, which together draw about 10 nA at 1.3 V; a resistive divider for that current would need about 13 MOhm of poly

What is not covered
-------------------

- The flip-capacitor stage that would recycle Cp's charge is later work.
- The cells are drawn, but the whole IP is not yet one drawn cell: the wires
  between the cells are estimated loads in the SPICE top level.
- In a cold start at 1 mA the drains fall to -0.82 V at tt and -0.90 V at
  slow before the control wakes, below the -0.8 V of the clamp's cold-start
  row (met at fast, -0.74 V). The body diode of the idle switch alone drops
  0.84 V at 0.8 mA and 0 C, and the combiner's first closing adds up to 2 mA
  from Cp. The row stands open in signoff/pending until the switches are
  driven from the opposite input before the control wakes.
- The clamp's PCE in the sweeps is read over only two or three cycles of a
  cycling band, so it is not a steady-state figure (see the sweeps).
- The comparator noise is an estimate from .noise, because ngspice has no
  periodic noise analysis and its devices are silent in transient.
- The loss model reads the trip point and delays at 1.3 V and uses them at
  every output, and it assumes that both half cycles are alike.
- The loss model holds VREC at the middle of the clamp's band and does not
  describe the band's cycling.
