Renflux cold start from an empty Crec
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/renflux.spice
.include ../build/netlist/power_pmos.spice
.include ../build/netlist/combiner.spice
.include ../build/netlist/active_switch.spice
.include ../build/netlist/phase_gen.spice

.param rrec=12k
.param freq=120
.param ipeak=300u
.param cycles=60
.csparam last={(cycles + 0.084)/freq}

* transducer
Isource XN XP sin(0 {ipeak} {freq})
Cp XP XN 130n
Rp XP XN 1meg
Rbond_p XP XPM 0.2
Rbond_n XN XNM 0.2
Vsense_p XPM VIP 0
Vsense_n XNM VIN 0

* load
Crec VREC 0 10u ic=0
Rload VREC 0 {rrec}

* trim pins
* Each pin is tied through 100 kOhm to VREC for a 1 or to VSS for a 0; the
* other resistor is left open at 1 TOhm.
.param code1=8 code2=8
.func bit(code, index) {floor(code/pow(2, index)) - 2*floor(code/pow(2, index + 1))}
.func pullup(code, index) {bit(code, index) > 0.5 ? 100k : 1e12}
.func pulldown(code, index) {bit(code, index) > 0.5 ? 1e12 : 100k}
Rt13u TRIM1_3 VREC {pullup(code1, 3)}
Rt13d TRIM1_3 0 {pulldown(code1, 3)}
Rt12u TRIM1_2 VREC {pullup(code1, 2)}
Rt12d TRIM1_2 0 {pulldown(code1, 2)}
Rt11u TRIM1_1 VREC {pullup(code1, 1)}
Rt11d TRIM1_1 0 {pulldown(code1, 1)}
Rt10u TRIM1_0 VREC {pullup(code1, 0)}
Rt10d TRIM1_0 0 {pulldown(code1, 0)}
Rt23u TRIM2_3 VREC {pullup(code2, 3)}
Rt23d TRIM2_3 0 {pulldown(code2, 3)}
Rt22u TRIM2_2 VREC {pullup(code2, 2)}
Rt22d TRIM2_2 0 {pulldown(code2, 2)}
Rt21u TRIM2_1 VREC {pullup(code2, 1)}
Rt21d TRIM2_1 0 {pulldown(code2, 1)}
Rt20u TRIM2_0 VREC {pullup(code2, 0)}
Rt20d TRIM2_0 0 {pulldown(code2, 0)}

* clamp trim pins
* The code is that of a nominal part trimmed at 27 C, which the clamp's own
* rows hold at 13 (tt), 21 (ss) and 7 (ff). The self-supplied IP never uses
* the corner's block supply otherwise, so here it names the corner.
.param codec={vdd < 1.1 ? 21 : (vdd > 1.45 ? 7 : 13)}
Rtc4u TRIMC4 VREC {pullup(codec, 4)}
Rtc4d TRIMC4 0 {pulldown(codec, 4)}
Rtc3u TRIMC3 VREC {pullup(codec, 3)}
Rtc3d TRIMC3 0 {pulldown(codec, 3)}
Rtc2u TRIMC2 VREC {pullup(codec, 2)}
Rtc2d TRIMC2 0 {pulldown(codec, 2)}
Rtc1u TRIMC1 VREC {pullup(codec, 1)}
Rtc1d TRIMC1 0 {pulldown(codec, 1)}
Rtc0u TRIMC0 VREC {pullup(codec, 0)}
Rtc0d TRIMC0 0 {pulldown(codec, 0)}
Cflag FLAG 0 50f

Xdut VIP VIN VREC 0 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0
+ GATE1 GATE2 TRIMC4 TRIMC3 TRIMC2 TRIMC1 TRIMC0 FLAG renflux

.ic v(VREC)=0

* Solve with KLU, which gave the same figures as the default sparse solver
* in about three quarters of the time. The efficiency testbench keeps the
* sparse solver, because KLU stopped at its precharged start.
.option klu

.control
set num_threads=1
save v(VIP) v(VIN) v(VREC) v(GATE1) v(GATE2) i(Vsense_p) i(Vsense_n) v(xdut.xcore.vdc1) v(xdut.xcore.vdc2)

* Integrate with Gear at the efficiency testbench's tolerances. Its own
* time-step control shortens the steps at each comparator and phase edge,
* so the step is capped at only 20 us. Looser tolerances showed false second
* gate pulses.
option method=gear trtol=2 reltol=1e-4 vntol=1e-7 abstol=1e-14

* Run the given number of cycles and the 30 degrees at which measured cycles
* start (500.7 ms for 60 cycles).
tran 1u $&last 0 20u uic
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(VIP) v(VIN) v(VREC) v(GATE1) v(GATE2) i(Vsense_p) i(Vsense_n) v(xdut.xcore.vdc1) v(xdut.xcore.vdc2)

* Report the analysis time for the CPU table
rusage time
.endc
.end
