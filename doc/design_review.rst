Design review
=============

The plan of Renflux was reviewed before any circuit was built, by reviewers
who read only the specification and the plan and worked concrete cases
through it by hand. A second reading of the plan and the specification added
cases S1 and S2. The table keeps each finding with its failing case, its
severity, the fix, and the test or run that covers it. The status column
gives the state after the sign-off run of commit 878c03a, on the schematic.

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
     - function_corners_self_supplied at every corner and load; recorded run at codes 6 to 10
     - Met. One gate pulse per switch and cycle at every corner and load, and at every code from 6 to 10.
   * - R2
     - At fast and 15 kOhm, with Ron at a 50 Ohm floor, a +3 mV residual and a 10 us turn-off delay, the reverse charge reaches 2.0 to 2.2%.
     - serious
     - Switch Ron at least 65 Ohm at fast and 15 kOhm (74 Ohm at tt, 67 Ohm at ff and 70 C) and a turn-off delay under 5 us (-0.4 us at tt on the trim ramp).
     - reverse_charge_self_supplied at every corner and load; recorded run at code 11 and 15 kOhm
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
     - function_typical and startup_self_supplied at every corner and load; unit tests of the measurement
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
     - function_corners_self_supplied at 9, 12 and 15 kOhm
     - Met. The locked row function_corners waits for a reason on its vdd (signoff/pending).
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
     - startup_self_supplied at slow and 9 kOhm; unit test of a passive start-up
     - Fixed. At slow and 9 kOhm the output reaches 1.092 V in 20 cycles with both switches active.
   * - S2
     - A dropout right after turn-on (the drain jumps up as the switch closes) clears the re-arm latch, the body diode carries the rest of the half cycle, and the one-edge count still passes.
     - serious
     - The latch ignores a falling GATE edge for about 92 us after turn-on, so the switch can close again. The own row gate_coverage requires at least 95% of each switch's forward charge to flow with its gate on.
     - gate_coverage at every corner and load; the latch block testbench (a dropout 21 us after turn-on closes the switch again)
     - Fixed. At least 99.99% of the forward charge flows with the gate on.

Recorded runs
-------------

These runs stay outside CI because they repeat whole-circuit transients at
several codes. `make records` repeats them and writes build/records/.

Runs of commit 878c03a, on the schematic, at tt, each a 5-cycle efficiency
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
was not run with a late code. The crossings of the specification's ranges
(slow and cold, fast and hot at low supply) have not been run for each block
yet.
