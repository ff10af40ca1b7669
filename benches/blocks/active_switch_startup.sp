* Active switch bias start-up from a supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/active_switch.spice
.temp 27

.param vsup=1.3 tramp=1m
.csparam vsup_c={vsup}

* Ramp the supply from zero with the drain following it, so the latch is armed
Vsup sup 0 pwl(0 0 {tramp} {vsup})
Rsup sup vdd 1
Vd dsrc 0 pwl(0 0 {tramp} {vsup})
Rd dsrc d 2

* Set mid code
Rt3 vdd t3 100k
Rt2 0 t2 100k
Rt1 0 t1 100k
Rt0 0 t0 100k

Xsw d 0 vdd t3 t2 t1 t0 gate active_switch

.control
set num_threads=1
save v(vdd) v(gate) i(vsup) v(xsw.x1.nb) v(xsw.x1.su) @m.xsw.x1.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]
tran 1u 3m 0 2u
let iref = @m.xsw.x1.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]

* Preset every result, because a failed meas keeps the old value
let nb_end = 999
let t95 = 999
let gmax = 999
meas tran nb_end find v(xsw.x1.nb) at=2.9m
meas tran iref_end find iref at=2.9m
meas tran iref_1m find iref at=1m
meas tran su_end find v(xsw.x1.su) at=2.9m
meas tran gmax max v(gate)
let nb95 = 0.95*nb_end
meas tran t95 when v(xsw.x1.nb)=$&nb95 rise=1
let t95_us = t95*1e6
let iref_na = abs(iref_end)*1e9
let iref1_na = abs(iref_1m)*1e9
echo "startup: nb_V $&nb_end nb95_us $&t95_us iref_nA $&iref_na iref_at_1ms_nA $&iref1_na su_V $&su_end gate_max_V $&gmax"
.endc
.end
