Active switch bias start-up from a supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/active_switch.spice

.param vdd=1.3
.csparam vtop={vdd}

* Ramp the supply through 1 Ohm, with an ammeter on the block's own pin
Vsup sup 0 pwl(0 0 10u {vdd})
Rsup sup vdd_in 1
Vpin vdd_in vdd 0

* Hold the drain at the supply through 1 kOhm, so every branch but the
* reference and its mirrors is idle
Rdrain vdd_in d 1k

* Set mid code through 100 kOhm
Rt3 vdd_in t3 100k
Rt2 t2 0 100k
Rt1 t1 0 100k
Rt0 t0 0 100k

Xsw d 0 vdd t3 t2 t1 t0 gate active_switch

.control
set num_threads=1
save v(vdd) i(vpin)

* Integrate with Gear, because trapezoidal steps rang on the timer
* capacitor once its reset switch closed.
option method=gear

* Read the draw 1 ms after the supply reaches 90%, against its value 20 ms
* later, once for each ramp. A settled draw under 60 nA means the reference
* never started, and prints 0.
let floor = 60n
foreach ramp 10e-6 10e-3
  alter @vsup[pwl] = [ 0 0 $ramp $&vtop ]
  tran 2u 30m 0 5u
  let vnine = 0.9*vtop
  let t90 = 999
  let early = 0
  let late = 0
  meas tran t90 when v(vdd)=$&vnine rise=1
  let tread = t90 + 1m
  let tstart = t90 + 20m
  let tstop = t90 + 20.5m
  meas tran early find i(vpin) at=$&tread
  meas tran late avg i(vpin) from=$&tstart to=$&tstop
  let pct = 0
  if abs(late) > floor
    let pct = 100*early/late
  end
  let early_na = abs(early)*1e9
  let late_na = abs(late)*1e9
  echo "bias_startup: ramp $ramp, 90% at $&t90 s, draw $&early_na nA at 1 ms, settled $&late_na nA"
  echo "current_pct = $&pct"
  destroy all
end

* Report the analysis time for the CPU table
rusage time
.endc
.end
