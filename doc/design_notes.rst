Design notes
============

Each entry records a failure met while building Renflux, its cause and the fix.

Phase generator delay devices out of the model bins
---------------------------------------------------

A single long nfet_01v8_lvt for the starved delay stage failed with "could
not find a valid modelname". The kit models that device only up to
L = 20 um, and at ss even a 20 um device fell outside a bin. The delay
stage now discharges through four 0.42/8 um lvt nfets in series.

Phase edges skipped by a coarse time step
-----------------------------------------

With a 2 us maximum step the phase generator testbench reported a zero
non-overlap at ff, because ngspice stepped over both phase edges. The block
testbenches of the phase generator cap the step at 0.1 us.

Non-overlap spread across corners
---------------------------------

The starved discharge current scales roughly with (VDD - Vt) squared, so the
non-overlap moves by about 7.5 times between ss at 0.9 V and ff at 1.6 V. A
1.5 us gap at tt would have given about 6.8 us at ss, over the 5 us budget.
Low-threshold nfets narrow the spread, and the gap is set to about 1.0 us at
tt, which gives 4.3 us at ss and 0.57 us at ff.

Whole-circuit transients too slow at tight tolerances
-----------------------------------------------------

The first efficiency run (five input cycles with reltol = 1e-4, Gear
integration and a 2 us maximum step) took 170 s of CPU, so 60 start-up
cycles would have taken over 30 minutes a run. With the default reltol,
trapezoidal integration and a 10 us maximum step, the same run takes 25 s
and its PCE, VCE and reverse charge move by less than 0.04 points. The
whole-circuit testbenches use these settings.

Cold start stalls the transient
-------------------------------

The start-up testbench spent about 5 minutes of CPU on the first half cycle,
where every control block is unpowered and the drains swing below VSS, and
then about 9 s a cycle. Raising gmin to 1e-10 S in that testbench alone cut the
first half cycle to seconds and moved the final output by 3 mV. A whole
start-up run now takes about 3.6 minutes.

Shorted nets in the comparator schematic
----------------------------------------

The series resistor stack of the bias was placed over the input-stage grid,
so pin labels of different nets touched and xschem joined them. The stack now
has its own column, and label positions were checked for collisions.

Ill-defined bias reference
--------------------------

With the triode resistor gated by a diode that carried the same current, the
self-biased loop was nearly degenerate in weak inversion. A 4 times size
change moved the current from 5 nA to 1 uA, and a two-diode version collapsed
to 0.2 nA. The resistor of six series nfets now has its gates at VDD, which
gives 54 nA at tt and 1.46 times that at ff and 1.6 V.

Bias start-up
-------------

A wide lvt leakage device held the start-up node at 0.32 V and leaked 5 nA,
and a regular pfet in its place started the bias only at about 1.15 V of
supply. The leakage device is now an lvt pfet of 0.42/0.5 um and the start-up
pull-down is wider.

Gate follows VDD while the bias is dead
---------------------------------------

During a supply ramp the output rose with VDD (up to 0.8 V) before the bias
had started. The start-up node now enters the output NOR (MP15, MN15) and
holds GATE low. Below about 0.35 V of supply GATE still sits near VDD, which is
below the switch threshold.

Crowbar current in the first inverter
-------------------------------------

Unstarved, the first inverter drew 50 to 80 nA with its input resting
mid-rail. Starving both sides made its threshold ambiguous, and at ff an input
of 1.16 V did not switch it while the NOR behind it drew 3.6 uA. Only the pfet
is starved now, so the threshold is about 0.45 V, where the nfet sinks the
starved current. The drain detector has the same fix.

Leakage of short lvt pfets at ff and 70 C
-----------------------------------------

At L = 0.35 um the output NOR pull-up chain leaked 390 nA and a DAC bit
inverter 220 nA, so the draw at ff was 3.2 times that at tt. These devices are
now 1 um long, which gives 1.6 times.

Offset dominated by pfet mismatch
---------------------------------

With 36 to 48 um2 lvt pfets at about 25 nA, the trip point sigma was 2.07 mV
over 30 samples, above the 1.7 mV budget. The branch current is now about
54 nA, the branch and load pfets are 80 um2 and the input nfets 32 um2, which
gives about 1.1 to 1.5 mV.

Long narrow nfets at ss
-----------------------

nfet_01v8 at W = 0.42 um and L from 8 to 20 um has a negative Pclm at ss, and
the simulation aborts without an operating point. Every long nfet is now
0.5 um wide.
