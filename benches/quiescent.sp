Renflux quiescent draw with the transducer running
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/renflux.spice
.include ../build/netlist/power_pmos.spice
.include ../build/netlist/combiner.spice
.include ../build/netlist/active_switch.spice
.include ../build/netlist/phase_gen.spice

.param freq=120
.param ipeak=300u

* transducer
Isource XN XP sin(0 {ipeak} {freq})
Cp XP XN 130n
Rp XP XN 1meg
Rbond_p XP VIP 0.2
Rbond_n XN VIN 0.2

* forced output and control supply
Vrec VRECF 0 {vdd}
Rrecf VRECF VREC 1
Crec VREC 0 10u
Rload VREC 0 12k
Vddc VDDF 0 {vdd}
Rddcf VDDF VDDC 1

* trim pins at mid code 1000
Rt13 TRIM1_3 VDDC 100k
Rt12 TRIM1_2 0 100k
Rt11 TRIM1_1 0 100k
Rt10 TRIM1_0 0 100k
Rt23 TRIM2_3 VDDC 100k
Rt22 TRIM2_2 0 100k
Rt21 TRIM2_1 0 100k
Rt20 TRIM2_0 0 100k

* clamp trim pins at 01101, the code of a nominal part at typical
Rtc4 TRIMC4 0 100k
Rtc3 TRIMC3 VDDC 100k
Rtc2 TRIMC2 VDDC 100k
Rtc1 TRIMC1 0 100k
Rtc0 TRIMC0 VDDC 100k
Cflag FLAG 0 50f

Xdut VIP VIN VREC VDDC 0 TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0
+ GATE1 GATE2 TRIMC4 TRIMC3 TRIMC2 TRIMC1 TRIMC0 FLAG renflux_core

.control
set num_threads=1
save i(Vddc)

* Run one cycle to settle and one to measure.
tran 1u 17.4m 0 10u
set wr_singlescale
set wr_vecnames
wrdata quiescent.dat i(Vddc)

* Report the analysis time for the CPU table
rusage time
.endc
.end
