* Active switch turn-on and turn-off delay
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/active_switch.spice
.temp 27

* Take vtrip from the mid-code read of active_switch_trip.sp
.param vsup=1.3 vtrip=0.494m ipk=300u
.csparam vsup_c={vsup}
.csparam vtrip_c={vtrip}
.csparam ipk_c={ipk}

* Force the supply and set mid code
Vsup sup 0 {vsup}
Rsup sup vdd 1
Vt3 t3s 0 {vsup}
Rt3 t3s t3 100k
Rt2 0 t2 100k
Rt1 0 t1 100k
Rt0 0 t0 100k

* Drive the drain like the transducer: it falls at 2.3 mV/us, then the forward current decays at 0.23 uA/us
Itr d 0 pwl(0 {ipk} 800u {ipk} 2200u {ipk-322u})
Ctr d 0 130n
Rtr d 0 1meg
.ic v(d)={vsup}

Xsw d 0 vdd t3 t2 t1 t0 gate active_switch

.control
set num_threads=1
save v(d) v(gate)
tran 0.2u 2.2m 0 0.5u
let vmid = vsup_c/2

* Preset every result, because a failed meas keeps the old value
let td_on = 999
let td_off = 999
let f2 = 999
let r2 = 999
let vd_on = 999
meas tran tcross_on when v(d)=$&vtrip_c fall=1
meas tran trise when v(gate)=$&vmid rise=1
meas tran r2 when v(gate)=$&vmid rise=2
meas tran tcross_off when v(d)=$&vtrip_c rise=1 td=700u
meas tran tfall when v(gate)=$&vmid fall=1 td=700u
meas tran f2 when v(gate)=$&vmid fall=2 td=700u
meas tran vd_on find v(d) at=750u
let td_on = (trise - tcross_on)*1e6
let td_off = (tfall - tcross_off)*1e6
let ron = -vd_on/ipk_c
let extra = (r2 lt 900) + (f2 lt 900)
echo "delay: turn_on_us $&td_on turn_off_us $&td_off ron_ohm $&ron extra_edges $&extra"
.endc
.end
