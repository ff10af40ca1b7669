Design review
=============

The plan of Renflux was reviewed before any circuit was built, by reviewers
who read only the specification and the plan and worked concrete cases
through it by hand. A second reading of the plan and the specification added
cases S1 and S2. The table keeps each finding with its failing case, its
severity, the fix, and the test or run that covers it. The status column
of this first table gives the state after the sign-off run of commit
878c03a, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R1
     - A comparator trimmed 2 to 3 mV early opens its switch while forward current still flows. The drain drifts down as the rest of the current charges Cp, crosses the trip point again, and a plain comparator closes the switch 10 to 25 times.
     - serious
     - Re-arm latch in each comparator. A falling GATE edge more than about 100 us after turn-on disarms it, and the drain rising above about 0.45 V re-arms it.
     - function_corners at every corner and load; recorded run at codes 6 to 10
     - Met. One gate pulse per switch and cycle at every corner and load, and at every code from 6 to 10.
   * - R2
     - At fast and 15 kOhm, with Ron at a 50 Ohm floor, a +3 mV residual and a 10 us turn-off delay, the reverse charge reaches 2.0 to 2.2%.
     - serious
     - Switch Ron at least 65 Ohm at fast and 15 kOhm (74 Ohm at tt, 67 Ohm at ff and 70 C) and a turn-off delay under 5 us (-0.4 us at tt on the trim ramp).
     - reverse_charge at every corner and load; recorded run at code 11 and 15 kOhm
     - Met. Worst 0.062% over corners and loads, and 1.49% at tt and 15 kOhm with the trip point 3 mV late.
   * - R3
     - The trimmed-offset budget summed to 2.9 to 4.5 mV against 3 mV (PTAT step drift, bias drift, supply shift of the first stage, quantisation).
     - serious
     - Weak-inversion input stage, first-stage gain of 900 to 950, LSB of 0.99 mV, and one design threshold fixed at tt, 27 C and 1.3 V.
     - offset_trimmed (10 samples, 3 corners, 0.9, 1.3 and 1.6 V)
     - Met. Trimmed offsets from -1.02 to +0.69 mV.
   * - R4
     - Forcing a few millivolts across a switch that then closes pulls the drain back through the source resistance, and with the other input low the combiner and a pfet drive milliamperes between the force lines.
     - serious
     - The trim routine forces one drain through 2 Ohm with the other input at VREC, reads the drain pin itself, arms, steps to -10 mV, ramps at 20 uV/us and records the falling GATE edge, and fails a read with more than one edge.
     - renflux/trim.py and its tests; offset_trimmed and trim_reach rows
     - Met. The routine runs in every trim run of the sign-off.
   * - R5
     - Stopping a cold start at 90% of a precharged run leaves the output below the function row, and an unsettled reference lets a rectifier stuck in passive operation pass.
     - serious
     - Every start-up run covers 60 cycles from 0 V. The final value is the last whole cycle, and the count reads 999 when the output changed by more than 0.5% over the last five cycles or either gate did not pulse exactly once in each of them.
     - function_typical and startup at every corner and load; unit tests of the measurement
     - Met. 18 to 24 cycles, gates active in the last five cycles at every corner and load.
   * - R6
     - A single-ended DAC reaches -14.6 and +9.2 mV with steps from 1.2 to 2.2 mV, and its short side has under one LSB to spare against 3 sigma.
     - moderate
     - 15 units steered between the two branches, a one-unit built-in skew nulled at mid code, and the nearer of the two bracketing codes. Measured reach -7.9 and +6.9 mV, steps 0.97 to 1.01 mV.
     - trim_reach_1, trim_reach_2
     - Met. Mean and 3 sigma within -0.58 to +0.42 of the reach.
   * - R7
     - A switch that never closes, or one that chatters, passed every row at 9 and 15 kOhm.
     - moderate
     - The one-edge row holds at every load.
     - function_corners at 9, 12 and 15 kOhm
     - Met. The locked row function_corners now runs as written (R15).
   * - R8
     - The CPU table was mis-added and had no 2-core figure.
     - moderate
     - Budget of about 97 CPU minutes before extraction.
     - CPU times in the README
     - Met. The sign-off run took 55 CPU minutes and 532 s on 8 cores.
   * - S1
     - At the slow corner and 9 kOhm a rectifier whose comparators never wake settles near 0.87 V through the body diodes, and the start-up row would take that as its final value and pass.
     - serious
     - The start-up count reads 999 unless both gates pulse exactly once in each of the last five cycles (the R5 fix above).
     - startup at slow and 9 kOhm; unit test of a passive start-up
     - Fixed. At slow and 9 kOhm the output reaches 1.092 V in 20 cycles with both switches active.
   * - S2
     - A dropout right after turn-on (the drain jumps up as the switch closes) clears the re-arm latch, the body diode carries the rest of the half cycle, and the one-edge count still passes.
     - serious
     - The latch ignores a falling GATE edge for about 92 us after turn-on, so the switch can close again. The own row gate_coverage requires at least 95% of each switch's forward charge to flow with its gate on.
     - gate_coverage at every corner and load; the latch block testbench (a dropout 21 us after turn-on closes the switch again)
     - Fixed. At least 99.99% of the forward charge flows with the gate on.

Second review: the circuit as built
-----------------------------------

The circuit that landed was reviewed again before the corners were closed
and the core was drawn, by reading every netlist, testbench and script and by
whole-circuit runs with trim codes forced on the pins. The status column gives
the state after the CI run of commit 2cdbae9, on the extracted active_switch
with the other cells on transistors.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R9
     - A part trimmed three codes late (code 11, about +3 mV) reached 2.0015% reverse charge at ff, 70 C and 15 kOhm.
     - serious
     - Three more skew units into the B branch place the design threshold below zero (-0.5864 mV on the extracted core).
     - own row reverse_charge_late_code at every corner; crossing run at ff, 0 C, 15 kOhm
     - Met. 0.82% at tt, 0.62% at slow and 1.16% at fast.
   * - R10
     - A part trimmed three codes early (code 5) at ff and 15 kOhm re-armed while the slow comparator still read on, and the gate pulsed twice.
     - serious
     - The timer reset passes MPRY, driven by YC (the comparator's own decision), so the latch re-arms only while the comparator reads off. The re-arm switches are regular-Vt, because lvt leakage lifted TM through the long drain dip of an early turn-off.
     - own rows function_early_code and gate_coverage_early_code at 9 and 15 kOhm, every corner
     - Met. One gate pulse everywhere, at least 99.95% of the forward charge with the gate on.
   * - R11
     - The trim routine instantiated the whole top level, so it could not run on the drawn block alone.
     - serious
     - A block mode (`renflux.trim --block`) around one active_switch, with the rectifier's own wiring to it (drain read at the pin ahead of 1 Ohm of wire, supply through the 2 Ohm strap).
     - offset_trimmed in signoff/active_switch.toml; unit test that the block deck names no cell but active_switch; `signoff sim ... trim --samples 0` in both modes
     - Met. Both modes read the design threshold within 1 uV; block trimmed offsets -0.61 to +0.78 mV.
   * - R12
     - By hand, ff and 0 C with a +3 mV residual at 15 kOhm gave about 2.4% reverse charge; the run gave 1.90%.
     - moderate
     - No change beyond R9's.
     - crossing run at ff, 0 C, 15 kOhm, code 11
     - Met, see the crossings below.
   * - R13
     - The bias start-up testbench probed inner devices, used one 1 ms ramp and had no locked row behind it.
     - serious
     - benches/bias_startup.sp reads the block's own supply current with the drain held at VDD, after 10 us and 10 ms ramps, and prints 0 where the settled draw shows a dead reference. The start-up kick (MNS1) is an lvt device and the leakage pull-up MPS is 1 um wide, because the reference took 0.5 ms to start at ss, 0 C and 0.9 V.
     - locked row bias_startup at every corner and supply; planted fault startup_leg_left_open
     - Met. At least 99.85%; with the fault, 10 of 18 values read 0 and the row fails, so it is caught.
   * - R14
     - No cell carried estimated wire loads on its inner nets.
     - serious
     - Wire capacitances on the inner nets of power_pmos, combiner and phase_gen. The comparator and trim DAC carried them until the extraction replaced them.
     - every whole-circuit row; block testbenches at the crossings
     - Met.
   * - R15
     - The locked whole-circuit rows lacked the reason for a self-supplied IP and were refused.
     - serious (lock)
     - The lock now carries the reason; the own stand-in rows and their pending rows are gone.
     - signoff run of the locked rows
     - Met. Every locked row runs as written.

Third review: after the specification
-------------------------------------

The signed-off circuit was read again, with whole-circuit runs outside the
project's own cases, before the rest of the IP was drawn. R18, R19 and R24
belong to the over-voltage clamp, whose status comes from the CI run of
commit e53a2a5; R20 and R21 belong to the flip-capacitor mode, a later step
not built yet, and are listed with the fix that the plan carries for them.
The other statuses give the state after the sign-off run of commit e9728b6,
with every cell from its extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R16
     - When P1B rose in nanoseconds, the combiner pair's channel charge and each gate's coupling into its own well kicked VDC1 and, through the conducting input pfet, the floating VIP and VIN 0.25 to 0.41 V above VREC.
     - serious
     - All four combiner wells on VREC, the turn-off edge of P1B and P2B set to about 1 us by a poly resistor, and input stages that engage the next phase before the rising input reaches VREC.
     - own row input_excess (at most 100 mV) at every corner and load
     - Met. 23 to 58 mV over all corners and loads, worst 58.4 mV at slow and 9 kOhm (0.25 to 0.41 V before).
   * - R17
     - The datasheet promised operation down to 0.5 to 0.65 V of output, which runs at reduced Ip did not bear out at every corner.
     - moderate
     - The datasheet states only what precharged runs at 125 to 200 uA show, at every corner.
     - `make below` (records/below_range.toml)
     - Recorded. At 175 and 200 uA the switches run at every corner (0.74 to 0.86 V); at 150 uA the slow part stops and falls to 0.37 V, and at 125 uA only the fast part runs (0.53 V). No run closed a switch twice in a half cycle.
   * - R18
     - A clamp on VREC cannot hold the pins within 1.95 V while the R16 kick stands.
     - serious
     - R16 first, then the clamp of the next step with its onset window.
     - the clamp's whole-circuit pin rows at every corner
     - Met with the clamp in. See R25 for the figures.
   * - R19
     - The clamp window (onset spread, hysteresis, rise above onset) did not fit between 1.6 and 1.8 V.
     - serious
     - Onset 1.66 to 1.78 V, release at or above 1.63 V, hysteresis at most 30 mV, shunt for 1.5 mA at 1.7 V at slow and 0 C.
     - own rows of signoff/clamp.toml on the extracted clamp
     - Met. See R27 for the figures.
   * - R20
     - The flip formula was wrong: k capacitors equal to Cp swing it to -kV/(k+2).
     - serious
     - k = 4 or larger capacitors, with the aims recomputed.
     - the flip mode's rows, not built yet
     - Open, later step.
   * - R21
     - Below the supply range the comparators drop out or pulse several times, so a flip started on a switch's turn-off would misfire.
     - serious
     - Start the flip sequencer at most once per half cycle from an event that exists in passive operation too.
     - the flip mode's rows, not built yet
     - Open, later step.
   * - R22
     - The CI budget did not close, and absolute CPU differs 2.6 times between machines.
     - serious
     - Drawn fingers merged into one device each for the whole-circuit runs, trim reads ramped fast up to a margin below the expected trip point, KLU for the start-up testbench, and the CPU table in the CI log for every testbench.
     - side-by-side runs below; the CPU table in the CI log
     - Partly met. The start-up testbench and the whole-circuit trim cost 0.37 and 0.36 of the a0a98c1 decks on the drawn circuit, but 0.90 and 0.87 of that commit on its own circuit, which stands in signoff/pending. The testbenches of all five configurations took 125 CPU minutes on this machine.
   * - R23
     - The combiner row could not pass at slow and 0.9 V.
     - moderate
     - The combiner's own row holds at 1.0, 1.3 and 1.6 V, at most 30 mV; the switches were also widened to 28 fingers, because the drawn pair gave 39.9 mV at slow and 1.0 V with 16.
     - own row pair_drop in signoff/combiner.toml
     - Met. Worst 24.0 mV at slow and 1.0 V.
   * - R24
     - A lower pin limit of -0.6 V fails at every cold start.
     - moderate
     - The lower pin limit is the body-diode drop at 1 mA and 0 C, about -0.8 V.
     - the clamp's pin rows at every corner
     - Not met at tt and slow. The lowest pin in a 1 mA cold start is -0.822 V at tt and -0.902 V at slow, -0.741 V at fast, because the body diode alone drops 0.84 V at 0.8 mA and 0 C and the combiner's first closing adds up to 2 mA from Cp; open in signoff/pending until the weak-input step's gate drive.

Fourth review: the four cells drawn, before the clamp
------------------------------------------------------

The landing with power_pmos, combiner and phase_gen drawn was read again,
with its netlists, waveforms and CI on eight and two cores, and with
whole-circuit runs at higher inputs and lighter loads. R26 belongs to the
weak-input step and is listed with the fix that the plan carries for it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R25
     - Outside the specification's window the drawn circuit overstressed its devices: VREC 1.90 V at 450 uA into 12 kOhm, 2.14 V into 15 kOhm and 2.11 V at 300 uA into 40 kOhm at every corner, with a second gate pulse in some half cycles at fast.
     - serious
     - The clamp (a shunt nfet from VREC to VSS, onset trimmed to 1.72 V), with the CLAMP pin.
     - own rows clamp_* in signoff/renflux.toml at every corner
     - Met except the lowest pin in the 1 mA cold start (R24). VREC at most 1.731 V and the pins at most 1.788 V at every corner, one gate pulse a half cycle and at least 99.88% of the forward charge with the gate on at 450 uA into 15 kOhm and 300 uA into 40 kOhm (CI run of commit e53a2a5, extracted circuit).
   * - R26
     - A cold start from 180 uA into 12 kOhm cannot settle within 60 cycles by a small change.
     - serious
     - Moved to the weak-input step; the least input is measured again first (R31), and the clamp draws at most 0.1 uA from 0.2 to 0.9 V.
     - the clamp's draw row; the weak-input step's row, not built yet
     - Open, later step. The clamp's draw below 0.9 V is met (R27).
   * - R27
     - The onset window needs a reference within 3.5% at 0.2 uA; an untrimmed resistive divider needs 13 MOhm of xhigh_po, and a MOS level gained 3.4 times spans the window with its threshold spread alone.
     - serious
     - A two-transistor reference (eight natives in series into a thick-oxide diode, flat from 0 to 70 C) against a divider of five matched lvt pfets, each in its own well, and a 5-bit onset trim set in the 27 C tester step. Onset also at ss and 70 C and at ff and 0 C.
     - own rows onset, release and hysteresis at every corner and both crossings, 10 samples; 100 samples recorded by `make clamp-mismatch`
     - Met. Onset 1.707 to 1.733 V, release from 1.695 V, hysteresis 11.5 to 17.6 mV over every corner and both crossings, 10 samples each, extracted clamp; 100 samples at tt: onset 1.710 to 1.727 V, release 1.695 to 1.714 V.
   * - R28
     - The clamp had no output, while the flip mode must know when it acts.
     - serious
     - CLAMP, at VREC levels, high while the shunt is on, with its delay as a row.
     - own rows flag_onset_delay and flag_release_delay
     - Met. CLAMP follows the shunt within 0.03 us; onset and release delays 17.6 to 61.0 us at every corner.
   * - R29
     - The efficiency testbench would start every clamped case above the rating, up to 9.7 V at 1 mA into an open load.
     - serious
     - Precharge to the lower of the formula and 1.55 V, the VREC and pin rows over every simulated cycle, and a ten-cycle cold start at 1 mA.
     - the clamped rows
     - Met. The signed-off cases start at the same level as before (1.245 V at 12 kOhm).
   * - R30
     - In clamped operation a switch three codes late reverses about 2% of its charge at ff.
     - moderate
     - Reverse charge with both codes three steps late at 450 uA into 15 kOhm, at most 2%.
     - own row clamp_late_code_reverse
     - Met. 0.41 to 0.69% (fast worst).
   * - R31
     - The least input and the sweeps came from an earlier circuit.
     - moderate
     - Both run again on the drawn circuit with the clamp, the sweeps to 1 mA and an open load with the clamp in the model.
     - `make minimum` and `make sweeps`, recorded
     - Recorded (sources of commit ca0020f). The switches wake from 230 uA at every corner (200 at tt, 175 at fast); the slow part at 230 uA moves 0.63% over its last five of 60 cycles. The sweeps reach 1 mA and an open load; the model places VREC within 18 mV of the transistors at every clamped point, and its PCE within 13 points there (records/sweeps.toml).
   * - R32
     - Under mismatch the carry step from code 7 to 8 spreads past the 0.8 to 1.2 mV step test, which failed good comparators.
     - moderate
     - Step test removed; the 0.75 mV residual test stays.
     - trim procedure
     - Done.

Status of every row
-------------------

The status of each row of the five configurations after the CI run of
commit 8423004, with every cell from its extracted layout and the SPICE top
level. All five verdicts are SIGNOFF PASS, as in `signoff run --release` of
commit e9728b6. signoff/pending holds only the two CPU items of R22, which no
configuration checks. The figures at every corner and load are in the
datasheet.

.. list-table::
   :header-rows: 1
   :widths: 25 25 15 35

   * - row
     - limit
     - status
     - worst figure over corners and loads
   * - pce
     - at least 72%, 12 kOhm
     - met
     - 97.54% (slow)
   * - vce
     - at least 93%, 12 kOhm
     - met
     - 97.49% (slow)
   * - reverse_charge
     - at most 2%, 9 to 15 kOhm
     - met
     - 3.5e-5% (slow, 15 kOhm)
   * - function_typical
     - at least 1.2 V at tt after a cold start
     - met
     - 1.297 V
   * - function_corners
     - exactly 1 gate pulse per switch and cycle, 9 to 15 kOhm
     - met
     - 1 everywhere
   * - startup
     - at most 60 cycles, 9 to 15 kOhm
     - met
     - 24 cycles (slow, 15 kOhm)
   * - bias_startup
     - at least 90%, 0.9 to 1.6 V, both ramps
     - met
     - 99.85% (slow, 0.9 V)
   * - offset_trimmed
     - within 3 mV, 10 samples, 0.9 to 1.6 V
     - met
     - +1.10 mV (fast, 1.6 V); range -0.86 to +1.10 mV
   * - offset_untrimmed
     - reported
     - reported
     - -3.64 to +2.32 mV
   * - trim_reach_1, trim_reach_2
     - mean and 3 sigma within 1
     - met
     - -0.72 to +0.65 (comparator 2)
   * - quiescent
     - at most 8 uA at tt and 1.3 V
     - met
     - 0.61 uA
   * - model_pce
     - within 3 points at tt
     - met
     - +0.09 points (model 97.73%, transistors 97.64%)
   * - pce_stretch, vce_stretch
     - at least 80% and 97% at tt
     - met (stretch)
     - 97.64% and 97.64%
   * - gate_coverage (own)
     - at least 95%, 9 to 15 kOhm
     - met
     - 99.989% (fast, 15 kOhm)
   * - input_excess (own)
     - at most 100 mV, 9 to 15 kOhm
     - met
     - 58.4 mV (slow, 9 kOhm)
   * - reverse_charge_late_code (own)
     - at most 2% at codes 11, 15 kOhm
     - met
     - 1.16% (fast)
   * - function_early_code, gate_coverage_early_code (own)
     - exactly 1 pulse and at least 95% at codes 5, 9 and 15 kOhm
     - met
     - 1 pulse everywhere; at least 99.94% (fast, 15 kOhm)
   * - active_switch: offset_trimmed, DRC, LVS, extraction
     - within 3 mV on the block alone; zero DRC errors; LVS match
     - met
     - -0.61 to +0.78 mV; 0 DRC errors; LVS match; 9802 um2
   * - power_pmos: pfet_drop (own), DRC, LVS, extraction
     - at most 12 mV at 300 uA, gate drive 0.9 to 1.6 V
     - met
     - 11.41 mV (slow, 0.9 V); 0 DRC errors; LVS match; 1569 um2
   * - combiner: pair_drop (own), DRC, LVS, extraction
     - at most 30 mV at 300 uA, 1.0 to 1.6 V
     - met
     - 24.00 mV (slow, 1.0 V); 0 DRC errors; LVS match; 1646 um2
   * - phase_gen: nonoverlap (own), DRC, LVS, extraction
     - 0.3 to 5 us, 0.9 to 1.6 V
     - met
     - 0.52 to 4.03 us (fast at 1.6 V, slow at 0.9 V); 0 DRC errors; LVS match; 4124 um2
   * - planted faults
     - each caught by its check
     - met
     - 7 of 7: 3 in renflux (quiescent, bias_startup, vce), 1 LVS fault in each of active_switch, power_pmos, combiner and phase_gen

Recorded runs
-------------

These runs stay outside CI because they repeat whole-circuit transients at
several codes. `make records` repeats them and writes build/records/.

Code runs
~~~~~~~~~

Runs of commit 878c03a, on the schematic, before the design threshold was
moved below zero, at tt, each a 5-cycle efficiency
testbench with both comparators at the same code (`make records`). One code
step moves the trip point by about 0.99 mV, so codes 6 and 10 move it about
2 mV early and late.

.. list-table::
   :header-rows: 1

   * - code
     - load
     - gate pulses per switch and cycle
     - reverse charge, worst
     - forward charge with gate on
     - PCE
   * - 6
     - 12 kOhm
     - 1
     - 0.003%
     - 99.993%
     - 96.92%
   * - 7
     - 12 kOhm
     - 1
     - 0.001%
     - 99.997%
     - 96.93%
   * - 8
     - 12 kOhm
     - 1
     - 0.021%
     - 99.995%
     - 96.93%
   * - 9
     - 12 kOhm
     - 1
     - 0.152%
     - 99.997%
     - 96.93%
   * - 10
     - 12 kOhm
     - 1
     - 0.502%
     - 99.996%
     - 96.91%
   * - 11
     - 15 kOhm
     - 1
     - 1.488%
     - 99.996%
     - 97.34%

The run at code 11 and 15 kOhm is the R2 case at typical (trip point about
3 mV late). The plan's worst case for R2 is the fast corner at 15 kOhm, which
was not run with a late code then; the crossings below cover it.

Crossings
~~~~~~~~~

`make crossings` runs each block's testbench at the crossings of the
specification's ranges, with the corners in records/crossings.toml. The runs
below are of commit 2cdbae9 with the make file of the next commit, with the
extracted active_switch. Every run gave figures and none failed.

.. list-table::
   :header-rows: 1

   * - crossing
     - power path Ron, VIP to VREC
     - phase gap, 1 to 2 and 2 to 1
     - bias start-up, worst
     - trimmed offset, no mismatch
     - rectifier at 12 kOhm, codes 8 / 11 / 5
   * - ss, 70 C, 0.9 V
     - 153 Ohm
     - 4.13 / 4.13 us
     - 99.85%
     - +0.12 mV
     - PCE 96.91%, reverse 0.44% at code 11, one pulse at every code
   * - ff, 0 C, 1.6 V
     - 30 Ohm
     - 0.41 / 0.42 us
     - 99.88%
     - +0.03 mV
     - PCE 97.44%, reverse 0.67% at code 11, one pulse at every code
   * - ff, 70 C, 0.9 V
     - 97 Ohm
     - 2.10 / 2.11 us
     - 99.90%
     - -0.01 mV
     - PCE 97.23%, reverse 0.78% at code 11, one pulse at every code
   * - ss, 0 C, 0.9 V, resistors and capacitors low
     - 308 Ohm
     - 4.15 / 4.16 us
     - 99.84%
     - -0.14 mV
     - PCE 97.05%, reverse 0.39% at code 11, one pulse at every code
   * - ff, 70 C, 1.6 V, resistors and capacitors high
     - 30 Ohm
     - 0.63 / 0.68 us
     - 99.91%
     - +0.18 mV
     - PCE 97.23%, reverse 0.78% at code 11, one pulse at every code

The late code at ff, 0 C and 15 kOhm (the R12 case) gives 1.02% reverse charge
against the 2% limit, with one gate pulse a cycle. The phase generator's
non-overlap falls to 0.41 us at ff and 0 C, below the plan's 0.5 us budget.
The phases still never overlap, and the rectifier at that crossing shows one
clean pulse and 97.44% PCE, so the budget miss is recorded here and the block
is left as it is. An earlier run of the crossings, before the whole-circuit
testbenches integrated at tight tolerances, showed a second gate pulse at
ss, 70 C and code 5; it was the solver artifact described in the design
notes, and it is gone in this run.

Mismatch
~~~~~~~~

`make mismatch` trims 100 mismatch samples of the whole rectifier at tt,
27 C and 1.3 V, with the extracted active_switch (run of commit 2cdbae9).
All 100 samples trimmed.

.. list-table::
   :header-rows: 1

   * - figure
     - 100 samples, both comparators
   * - untrimmed offset
     - -3.93 to +2.88 mV, sigma 1.26 mV
   * - trimmed offset
     - -0.66 to +0.52 mV, sigma 0.31 mV (limit 3 mV)
   * - chosen code
     - 5 to 12 (comparator 1 from 5 to 11)
   * - trim reach used, mean and 3 sigma
     - -0.55 to +0.49 (comparator 1), -0.55 to +0.45 (comparator 2)

A first run of the same target failed 4 of 100 samples with extra gate edges
within a microsecond of turn-off, while the trim routine still integrated
with trapezoidal steps; see the design notes.

Model sweeps, least input and noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`make sweeps`, `make minimum` and `make noise` ran on the sources of commit
1481076. Their records are records/sweeps.toml and records/minimum_input.toml,
and the datasheet gives their results. In short: the model agrees with the
transistors within 0.1 point of PCE and VCE at the 12 sweep points where the
switches work once a cycle inside the operating range, and within 3.2
points of PCE at the points outside it (5 kOhm at 0.7 V, where the slow part
closes each switch twice a cycle, and the passive point at 100 uA); from an empty Crec both switches wake from 215 uA at 12 kOhm at
every corner, and settle within 60 cycles from 230 uA; the comparator's
input-referred noise is estimated at 31 to 48 uV rms on the schematic.
