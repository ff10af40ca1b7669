* Active switch quiescent current over a drain cycle
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/active_switch.spice
.temp 27

.param vsup=1.3 per=8.333m
.csparam vsup_c={vsup}
.csparam per_c={per}

* Force the supply and set mid code
Vsup sup 0 {vsup}
Rsup sup vdd 1
Vt3 t3s 0 {vsup}
Rt3 t3s t3 100k
Rt2 0 t2 100k
Rt1 0 t1 100k
Rt0 0 t0 100k

* Cycle the drain: high for half the period, 2.3 mV/us down to -20 mV, 17 uV/us up through the trip point, 2.3 mV/us back up
Vd dsrc 0 pwl(0 {vsup} 3.6m {vsup} 4.17m -20m 6.52m 20m 7.09m {vsup} {per} {vsup} r=0)
Rd dsrc d 2

Xsw d 0 vdd t3 t2 t1 t0 gate active_switch

.control
set num_threads=1
save v(d) v(gate) i(vsup)
tran 1u 16.67m 0 2u
let vmid = vsup_c/2
let t2 = 2*per_c

* Average over the second cycle, after start-up
let iq = 999
let nrise = 999
meas tran iq avg i(vsup) from=$&per_c to=$&t2
meas tran r1 when v(gate)=$&vmid rise=1 td=$&per_c
meas tran r2 when v(gate)=$&vmid rise=2 td=$&per_c
let iq_ua = -iq*1e6
echo "quiescent: iq_uA $&iq_ua"
.endc
.end
