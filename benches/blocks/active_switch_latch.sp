* Active switch re-arm latch
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/active_switch.spice
.temp 27

.param vsup=1.3
.csparam vsup_c={vsup}

* Force the supply and set mid code
Vsup sup 0 {vsup}
Rsup sup vdd 1
Vt3 t3s 0 {vsup}
Rt3 t3s t3 100k
Rt2 0 t2 100k
Rt1 0 t1 100k
Rt0 0 t0 100k

* Cycle the drain: normal turn-off, a dip back through the trip point, re-arm, then a dropout 25 us after turn-on
Vd dsrc 0 pwl(0 {vsup} 300u {vsup} 310u -10m 600u -10m 650u 10m 700u 10m 750u -20m 1000u -20m
+ 1050u {vsup} 1100u {vsup} 1110u -10m 1130u -10m 1131u 10m 1150u 10m 1160u -10m 1300u -10m 1310u 10m 1400u 10m)
Rd dsrc d 2

Xsw d 0 vdd t3 t2 t1 t0 gate active_switch

.control
set num_threads=1
save v(d) v(gate) v(xsw.x1.tm) v(xsw.x1.dis)
tran 0.2u 1.4m 0 0.5u
let vmid = vsup_c/2

* Preset every result, because a failed meas keeps the old value
let r1 = 999
let f1 = 999
let rdip = 999
let r2 = 999
let fdrop = 999
let r3 = 999
let f3 = 999
meas tran r1 when v(gate)=$&vmid rise=1 td=250u
meas tran f1 when v(gate)=$&vmid fall=1 td=250u
meas tran rdip when v(gate)=$&vmid rise=1 td=650u
meas tran r2 when v(gate)=$&vmid rise=1 td=1050u
meas tran fdrop when v(gate)=$&vmid fall=1 td=1100u
meas tran r3 when v(gate)=$&vmid rise=2 td=1050u
meas tran f3 when v(gate)=$&vmid fall=2 td=1100u
meas tran ttimer when v(xsw.x1.tm)=$&vmid fall=1 td=250u

* Check that the dip left the switch open and the dropout let it close again
let held = (rdip gt 1040u)
let reclosed = (r3 lt 1300u)
let timer = (ttimer - r1)*1e6
let r1 = r1*1e6
let f1 = f1*1e6
let rdip = rdip*1e6
let r2 = r2*1e6
let fdrop = fdrop*1e6
let r3 = r3*1e6
let f3 = f3*1e6
echo "latch: turn_on_us $&r1 turn_off_us $&f1 timer_us $&timer dip_rise_us $&rdip held_low $&held"
echo "latch: rearm_rise_us $&r2 dropout_fall_us $&fdrop reclose_us $&r3 reclosed $&reclosed last_fall_us $&f3"
.endc
.end
