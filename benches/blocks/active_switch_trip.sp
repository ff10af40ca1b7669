* Active switch trip point over the trim codes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/active_switch.spice
.temp 27

.param vsup=1.3 vlow=-10m vhigh=15m slope=20
.param tramp={(vhigh-vlow)/slope}
.csparam vsup_c={vsup}

* Force the supply and the trim pins
Vsup sup 0 {vsup}
Rsup sup vdd 1
Vt3 t3s 0 0
Vt2 t2s 0 0
Vt1 t1s 0 0
Vt0 t0s 0 0
Rt3 t3s t3 100k
Rt2 t2s t2 100k
Rt1 t1s t1 100k
Rt0 t0s t0 100k

* Arm the drain high, step it below the trip point, then ramp it slowly up
Vd dsrc 0 pwl(0 {vsup} 300u {vsup} 310u {vlow} 500u {vlow} {500u+tramp} {vhigh})
Rd dsrc d 2

Xsw d 0 vdd t3 t2 t1 t0 gate active_switch

.control
set num_threads=1
save v(d) v(gate) v(xsw.x1.y)
let vmid = vsup_c/2
let yhi = 0.6*vsup_c
let ylo = 0.4*vsup_c
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b3 = floor($code/8)
  let b2 = floor($code/4) - 2*b3
  let b1 = floor($code/2) - 4*b3 - 2*b2
  let b0 = $code - 8*b3 - 4*b2 - 2*b1
  alter vt3 dc = vsup_c*b3
  alter vt2 dc = vsup_c*b2
  alter vt1 dc = vsup_c*b1
  alter vt0 dc = vsup_c*b0
  tran 0.5u 1.77m 0 1u

  * Preset every result, because a failed meas keeps the old value
  let vt = 999
  let f2 = 999
  let r1 = 999
  let r2 = 999
  let ya = 999
  let yb = 999
  meas tran vt find v(d) when v(gate)=$&vmid fall=1 td=400u
  meas tran f2 when v(gate)=$&vmid fall=2 td=400u
  meas tran r1 when v(gate)=$&vmid rise=1 td=250u
  meas tran r2 when v(gate)=$&vmid rise=2 td=250u
  meas tran ya find v(d) when v(xsw.x1.y)=$&yhi fall=1 td=400u
  meas tran yb find v(d) when v(xsw.x1.y)=$&ylo fall=1 td=400u

  * Count edges and take the first-stage gain across 0.4 to 0.6 VDD
  let falls = (vt lt 900) + (f2 lt 900)
  let rises = (r1 lt 900) + (r2 lt 900)
  let g = 0
  if yb lt 900
    let g = (yhi - ylo)/(yb - ya)
  end
  let vt_mv = vt*1000
  echo "trip: code $code vtrip_mV $&vt_mv falls $&falls rises $&rises gain $&g"
  destroy all
end
.endc
.end
