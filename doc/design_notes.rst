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
