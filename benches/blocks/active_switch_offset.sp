* Active switch mid-code trip point with mismatch
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../../build/netlist/active_switch.spice
.option seed=1
.temp 27

.param vsup=1.3 vlow=-12m vhigh=12m slope=20
.param tramp={(vhigh-vlow)/slope}
.csparam vsup_c={vsup}
.csparam tstop={500u+tramp+20u}

* Force the supply and set mid code
Vsup sup 0 {vsup}
Rsup sup vdd 1
Vt3 t3s 0 {vsup}
Rt3 t3s t3 100k
Rt2 0 t2 100k
Rt1 0 t1 100k
Rt0 0 t0 100k

* Arm the drain high, step it below the trip point, then ramp it slowly up
Vd dsrc 0 pwl(0 {vsup} 300u {vsup} 310u {vlow} 500u {vlow} {500u+tramp} {vhigh})
Rd dsrc d 2

Xsw d 0 vdd t3 t2 t1 t0 gate active_switch

.control
set num_threads=1
save v(d) v(gate)
tran 0.5u $&tstop 0 1u
let vmid = vsup_c/2

* Preset every result, because a failed meas keeps the old value
let vt = 999
let f2 = 999
let r1 = 999
meas tran vt find v(d) when v(gate)=$&vmid fall=1 td=400u
meas tran f2 when v(gate)=$&vmid fall=2 td=400u
meas tran r1 when v(gate)=$&vmid rise=1 td=250u
let falls = (vt lt 900) + (f2 lt 900)
let rises = (r1 lt 900)
let vt_mv = vt*1000
echo "offset: vtrip_mV $&vt_mv falls $&falls rises $&rises"
.endc
.end
