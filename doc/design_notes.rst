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
whole-circuit testbenches used these settings until the false gate pulses
described below.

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

Reverse charge at the late edge of the trimmed band
---------------------------------------------------

With the design threshold at +0.5 mV, a part trimmed three codes late (code
11, 15 kOhm) reached 2.0015% reverse charge at ff and 70 C. Three more skew
units (MPK2 to MPK4) now feed the B branch, which places the mid-code trip
point 1.4 mV lower. The same case now gives about 0.7% on the schematic.

Second gate pulse after an early turn-off
-----------------------------------------

At ff and 15 kOhm a part trimmed three codes early opened the switch, and the
drain passed the re-arm detector before the slow first stage had recovered,
so the latch re-armed while the comparator still read on and the gate pulsed
again. The timer reset now passes a second switch, MPRY, driven by YC (the
inverted YB), so the latch re-arms only while the comparator itself reads
off.

Leakage into the timer through a long dip of the drain
-------------------------------------------------------

An early turn-off at ff and 70 C leaves the drain below VSS for up to 450 us.
Over that time the lvt re-arm switches leaked enough into TM to lift it past
the NOR threshold, which cleared DIS and closed the switch a second time.
MPR and MPRY are now regular-Vt devices.

False second gate pulses in the whole-circuit transients
--------------------------------------------------------

Once every turn-off came slightly early, the comparator crossed its trip point
again a few tens of microseconds after each turn-off. With trapezoidal steps
of 10 us the gate rang at the turn-off edge, and with Gear at the default
reltol the solver sometimes settled the re-arm latch in its other state, or
at its midpoint, within one step. A run with a 0.5 us step showed neither.
The efficiency and start-up testbenches now use Gear with reltol = 1e-4,
vntol = 0.1 uV, abstol = 0.01 pA and trtol = 2, which gave one clean pulse in
every case that had failed, and the
pull-up chain of the output was reordered so that MP12, gated by DIS, sits
next to OUT. A disarm latch held by charge and a keeper was tried on the way
and dropped, because leakage drifted its held state at ff and the solver
flipped it just as easily.

Slow start of the reference at ss, 0 C and 0.9 V
------------------------------------------------

The start-up node SU only rose to 0.42 V from leakage at ss and 0 C, which
barely turned on the regular-Vt kick device, and the reference took about
0.5 ms to start after a 10 us supply ramp. MNS1 is now an lvt device and the
leakage pull-up MPS is 1 um wide, which starts it within 0.1 ms. The bias
start-up testbench also integrates with Gear, because trapezoidal steps rang
on the timer capacitor once its reset switch closed.

Vias missing from the written GDS
---------------------------------

The first top-level layout passed Magic's own extraction but failed LVS in
the sign-off, which reads the GDS: the VDD, PB and NB connections into the
pieces were open. Magic writes no via2 cut for a contact narrower than 0.28 um
and no via3 cut under 0.32 um. The top-level script now draws via2 at 0.30 um
and via3 at 0.34 um.

Shorted control tracks over the core
------------------------------------

The first routing over the core shorted PB, NB and Y, because the met3 drop
from NB's track to its pad crossed the tracks above it. A track now lies
lower the farther right its pad is, and NB continues to the trim array on
met4.

Trim hold too close to the code-0 trip point
--------------------------------------------

On the extracted block at ff, one mismatch sample tripped near -9.5 mV at
code 0, and a read that held the drain at -10 mV chattered through the hold.
Each read now holds the drain 8 mV below the trip point that it expects, or
at -10 mV, whichever is lower.

Design threshold after extraction
---------------------------------

The extracted comparator trips 0.33 mV higher at mid code than the
schematic, most likely because the matched devices are drawn as split units
and carry the extracted junction areas (not separated by a run). The design
threshold is now read on the extracted core (-0.5864 mV). The block mode of
the trim routine first read it 31 uV away from the whole-circuit mode,
because it lacked the rectifier's own wiring to the switch. Its testbench now
reads the drain at the pin, one ohm of wire ahead of the switch, and feeds
the supply through the two-ohm strap.

Extra gate edges in trim reads
------------------------------

In the first 100-sample trim run, two samples failed a read with four
falling gate edges within 2 us of turn-off, while the trim routine still
integrated with trapezoidal steps. With Gear at the default tolerances those
two read cleanly, but a second 100-sample run failed four others the same
way. The routine now uses the whole-circuit testbenches' tolerances (Gear,
reltol = 1e-4, vntol = 0.1 uV, abstol = 0.01 pA, trtol = 2), all 100 samples
trim, and the block and whole-circuit modes read the same design threshold
within 1 uV. Each trim run costs about twice its former CPU time.

Switch timing read with a voltage-forced drain
----------------------------------------------

The trim routine forces the drain through 2 Ohm, so the switch's own current
never moves the drain. In the rectifier the transducer drives the drain as a
current source, and an opening switch pushes the drain further negative,
which holds the comparator on while the gate falls. The model's switch
testbench therefore drives the drain through 1 kOhm with a current that
falls through zero at Ip omega and at a third of it, and takes the trip point
and the turn-off delay from the two currents at which the gate opens
(-1.10 mV and 29 us at tt). Together they predict -0.52 mV on the trim
routine's 20 V/s ramp, within 70 uV of the design threshold.

Switch ramps at a low supply
----------------------------

The first switch testbench gave up at supplies of 0.55 and 0.7 V. There the
gate rose 50 to 100 us after the drain fell, and the second turn-off ramp
started 48 us after turn-on, inside the re-arm latch's blanking, which is
longer than 92 us at a low supply. Each ramp now starts 300 us after
turn-on, and a supply at which the gate rises more than 50 us late, the
switch stays above 1 kOhm or the gate does not open is taken as one where
the switch is only its body diode. The least working supply is the lowest
tabled one from which the switch works, because a midpoint between two
tabled supplies fell outside the on-resistance table.

Path sweep current drained by its own source resistance
-------------------------------------------------------

The power path sweep forced its current through a source with 1 MOhm in
parallel, which took 0.3 to 3 uA at the sweep's voltages and left the 2 uA
column carrying almost nothing. The parallel resistance is now 10 GOhm, and
the reader checks that the forced current flowed.

Sweep points far from their steady state
----------------------------------------

At 100 uA the efficiency testbench's precharge (95% of the lossless output,
0.42 V) lies far above what the passive rectifier holds, so in the measured
cycles one switch carried no charge and its figures were refused. Each
transistor point of `make sweeps` now starts at the model's output, prints
the output's drift over the measured cycles, and reads PCE and VCE alone,
since a passive point has no gate pulse to count. The model's tables now
start at 0.1 V, because at 100 uA the output lies near 0.3 V.

Cold-start runs cut short at a reduced input
--------------------------------------------

The first 60-cycle runs of `make minimum` gave no figures from their post,
because signoff passes the cycle count as 60.0, which shell arithmetic
refuses, and they stopped 0.4 us short of cycle 60, because ngspice printed
the stop time to six digits. The post now strips the fraction, the deck adds
50 us to its stop time, and the summary (renflux/minimum.py) reads every
waveform itself, so the recorded table covers cycles 57 to 59 of those five
runs.

Combiner turn-off kick on the floating transducer
-------------------------------------------------

When P1B rose in a few nanoseconds, the channel charge of the combiner pair
and the coupling from each gate into its own well (then VDC1 and VDC2) were
pushed into VDC1, and through the conducting input pfet into both floating
transducer pins: VDC1, VIP and VIN stood 0.25 to 0.41 V above VREC at every
corner. Two changes cure it. All four combiner wells now sit on VREC, so the
gate-to-well coupling lands on the stiff output, and P1B and P2B rise through
a poly resistor into the combiner's gates, so that the pair drains its
channel charge into VREC while it still conducts. Neither change alone was
enough: the wells on VREC with a fast edge left 0.19 to 0.35 V, and a 5 us
edge with the wells on VDC1 left 0.1 to 0.15 V at slow.

Phases engaged after the rising input passed VREC
-------------------------------------------------

The input stages tripped near 0.35 VDD (0.25 V at ss and 0 C), so a phase
engaged only when the falling input had nearly reached VSS. By then the
rising input and its pfet output stood up to 0.21 V above VREC at slow. The
input stages are now an lvt pfet against two stacked nfets, which trip at
0.58 to 0.73 VDD, so the new phase engages before the rising input reaches
VREC.

A weak pull-up made the turn-off edge depend on the supply
----------------------------------------------------------

A 0.42/2 um pfet as the slow pull-up gave a turn-off edge of 0.44 us at ff
and 1.6 V but 55 us at ss and 0.9 V, where the phases then overlapped by
18 us in the block testbench. The edge is now set by a poly resistor in
series with a strong pull-up, which gives about 1 us at every corner and
supply.

Starved delay chain spread over corners
---------------------------------------

With the RC turn-off edge, the starved lvt discharge of the non-overlap delay
gave 0.29 us at ff and 1.6 V and 4.9 us at ss and 0.9 V, outside the 0.3 to
5 us row at one end and at its edge at the other. The delay now discharges a
pfet accumulation capacitor through a poly resistor, so the same kit resistor
sets both the edge and the delay.

Power pfet and combiner drops at the slow corner
------------------------------------------------

The first drawn cells met their own rows at tt but not at ss and 0 C: the
input pfet dropped 13.9 mV against 12 mV with 0.9 V of gate drive, and the
combiner pair 39.9 mV against 30 mV at 1.0 V. The pfets were widened from 30
to 48 fingers of 20 um and the combiner switches from 16 to 28.

Extracted fingers slowed every whole-circuit run
------------------------------------------------

Magic lists each finger of a drawn device as a transistor of its own, so the
drawn power pfets and combiner switches added 208 transistors, and an
efficiency run took about 2.7 times as long as with their schematics. The
whole-circuit configuration now simulates a netlist in which renflux.fingers
merges the fingers of each device into one instance with its total width,
finger count and summed diffusion, keeping every extracted capacitor; signoff
checks that netlist against the schematic.

Experiments outside signoff without its compatibility mode
----------------------------------------------------------

Design experiments run with ngspice in a scratch folder lacked signoff's
.spiceinit, which sets ngbehavior=hsa. With the drawn phase generator they
gave 65 mV of rise above VREC at slow and 9 kOhm where the signoff run gave
126 mV. Every later experiment ran with that .spiceinit. The edge resistor
was doubled to 472 um (a 1 us edge), which brought the slow case to 58 mV,
and the delay resistor lengthened to 330 um to keep the non-overlap above
0.3 us.

KLU on the precharged efficiency testbench
------------------------------------------

With the KLU solver the efficiency testbench stopped 50 ns into its run with
"Timestep too small", at the step from the precharged Crec into the unpowered
control. KLU is kept for the start-up testbench, which starts from an empty
output, and the efficiency testbench keeps the sparse solver.

Model fault refused by the merged extraction
--------------------------------------------

The combiner fault, once a width slip in the schematic, no longer reached the
whole-circuit runs after the combiner was drawn, and a width typed wrong in
the layout script alone broke the match between layout and schematic, so
the merged netlist was refused and the run failed instead of missing a row.
The fault now enters the combiner's finger count as 2 instead of 28 in the
schematic and the layout script alike.

Looser tolerances for the start-up testbench
--------------------------------------------

The start-up testbench was tried at reltol 3e-4 or 1e-3 with trtol 7 and
the default vntol and abstol, which cut its Newton iterations by a quarter to
a third. Over 20 cycles at tt and 12 kOhm two of these settings showed a
second gate pulse in one of the last five cycles, the numerical fault met
before, so the tolerances were kept.

CPU cost against the signed-off commit
--------------------------------------

Drawing the power pfets, the combiner and the phase generator made every
whole-circuit run dearer: the deck and trim routine of commit a0a98c1 take
1195 s for the start-up testbench and 38.0 s for a nominal trim run at tt on
the drawn circuit, against 488 s and 15.7 s on that commit's own circuit
(side by side on one machine). Three changes were made, each shown on one
case at both settings before use:

1. Merging the drawn fingers (renflux.fingers) gave the same start-up
   figures (1.2972 against 1.2971 V, PCE 97.681 against 97.682%, one pulse a
   cycle) in 0.37 of the time together with KLU, and cut a trim read from
   3.2 to 1.3 s of CPU.
2. KLU for the start-up testbench gave the same figures over 20 cycles
   (PCE 97.028 against 97.029%, the same pulse counts) in about three
   quarters of the time. For the trim reads it gave no gain, and the
   efficiency testbench could not start with it.
3. Trim reads ramp ten times faster up to a margin below the expected trip
   point; the reads at tt gave the same trip points to 1 uV.

Looser tolerances (reltol 3e-4 or 1e-3 with trtol 7 and the default vntol
and abstol) would have cut a further quarter to a third, but showed false
second gate pulses, and trim reads at those settings moved by 15 to 20 uV.
Against the a0a98c1 decks on the drawn circuit the start-up testbench and
the whole-circuit trim now cost 0.37 and 0.36; against that commit's own
circuit they cost 0.90 and 0.87, so halving on that basis is not met and
stands in signoff/pending.

Clamp reference mismatch
------------------------

A two-transistor reference with one native nfet (0.42/0.5 um) into a
thick-oxide diode had a flat temperature curve but a mismatch sigma of
20 mV on its 0.37 V output, five times that at the onset. Eight natives of
4/0.5 um in series, gates on VSS, act as one long device: sigma fell to
about 1 mV, the process spread to about 5%, and the current stayed at nA.

Divider current under gmin
--------------------------

The first divider of regular pfets carried about 0.2 pA at 1.7 V, which is
the solver's gmin, so its ratio looked exact only because gmin set it. The
divider now uses lvt pfets of 4/8 um, about 0.15 nA at ss, 0 C and 1.7 V.

Mirror ratios across model bins and fingers
-------------------------------------------

A hysteresis device of W = 1 um beside mirror devices of 8 and 16 um moved
the trip point by 84 mV instead of about 12 mV, because the widths fall in
different model bins. Multi-finger devices were no cure: the kit's model
gives W = 4 um with two fingers a negative saturation velocity, and
W = 8 um with four fingers barely twice the current of one 2 um finger.
Every mirror device is now a separate instance of one 0.5/2 um unit, and
the shunt uses four 2 um fingers, which hold a valid bin at every corner.

Slow detector from the reference current
----------------------------------------

A detector that compared the divider against the reference with mirror
currents taken from the reference itself switched only after about 2 ms at
ss and 0 C, where that current is near 0.2 nA, and its slow ramp showed
40 mV of false hysteresis. The input pair now takes its tail from an nfet
whose gate sits at 2/5 of VDDC, which gives a few nA at 0.9 V and tens of
nA near the onset. The second stage uses the mirror's unit device, so it
trips where Y meets the diode voltage at every corner.

Clamp glitch at power-up
------------------------

On a 10 us supply ramp the shunt closed for about 2 us once the bias
started, because the Y side of the pair charged its small node before the
20 diode units of the mirror had any gate voltage. Capacitors that pushed
REF up and TAP down during ramps cured the ramp but slowed the release
after a step to about 400 us at ss and 0 C, because REF decays on its own
current. They were removed, and a 0.8 pF MIM capacitor on Y now holds it
low while the mirror charges, with onset and release delays of 8 to 40 us.

Clamp output at a low supply
----------------------------

At ff, 70 C and about 0.5 V the second stage had no pull-up, since its
bias had not started, and leakage pulled YB low, so the shunt closed and
drew 4 uA. A fifth of the reference current, which exists from about
0.5 V, now holds YB high through its own pfet mirror (MG3 to MG5).

Raised gmin in the start-up testbench
-------------------------------------

The start-up testbench raised gmin to 1e-10 S to pass the first half cycle
quickly. On the clamp's reference, which carries about 0.1 nA at ss and
0 C, that conductance pulled REF from 0.32 to 0.29 V, and the whole circuit
clamped at 1.57 V. The testbench now keeps the default gmin: with KLU, the
first six cycles at tt and 12 kOhm take 15 s of CPU.

Pins below VSS in a 1 mA cold start
-----------------------------------

The clamp's cold-start row holds VIP, VIN, VDC1 and VDC2 at or above
-0.8 V. At 1 mA into an almost open load the drains reach -0.822 V at tt and
-0.902 V at slow (ss, 0 C), and -0.741 V at fast. Two things take them
there. Before the control wakes, the whole transducer current returns
through the body diode of the idle switch, which alone drops 0.84 V at
0.8 mA and 0 C. Then, near 0.6 V of output, the phase generator wakes and
closes the combiner pair while VDC1 still stands about 0.7 V above VREC, so
Cp discharges by about 0.4 V within 50 us and up to 3 mA flows through the
same diode. A larger diode would gain only about 60 mV for ten times the
area. The cure that the weak-input step carries, which drives each switch
from the opposite input until the control wakes, returns this current
through the switch channel instead. The row stands in signoff/pending until
then.

Clamp release chatter
---------------------

On a slow fall of VREC the first clamp released, closed again and released
up to five times. YB rises on a few nA, so the inverter after it left ON
near mid-rail for microseconds: the shunt's driver let go while the
hysteresis unit was still half on, and the 3 mV that VREC bounced through the
1 Ohm source closed the shunt again. A Schmitt trigger now takes YB to ON,
so the shunt and the hysteresis unit switch together; the onset routine
found no second edge in any sample since.

A net named like a drawn cell
-----------------------------

Once the clamp had its layout key, the efficiency testbench lost its probe
of VDC1 with "no such vector xdut.xcore_vdc1". signoff read the instance
lines of the top level and of the testbenches, which name the net CLAMP, as
instances of the drawn cell clamp, and renamed the probes below them as it
does inside an extracted cell. The core's flag net and the testbenches' own
flag net are now named FLAG; the IP's pin is still CLAMP, joined to FLAG by
its estimated wire.
