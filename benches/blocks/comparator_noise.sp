* Comparator input-referred noise estimate
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/active_switch.spice
.param vdd=1.3
.csparam vsup={vdd}

* Select the sparse solver, because KLU breaks .noise in this ngspice
.options sparse

* Feed the supply through the strap and its reservoir
Vsup sup 0 {vdd}
Rsup sup vdd 2
Csup vdd 0 10u

* Set mid code through 100 kOhm
Rt3 vdd t3 100k
Rt2 t2 0 100k
Rt1 t1 0 100k
Rt0 t0 0 100k

* Drive the drain through 2 Ohm, from the noise input
Vd dsrc 0 dc 0 ac 1
Rd dsrc d 2

Xdut d 0 vdd t3 t2 t1 t0 gate active_switch

* Start every operating point with the switch open
.nodeset v(gate)=0

.control
set num_threads=1
save v(dsrc) v(d) v(gate) v(xdut.x1.y) v(xdut.x1.yb) v(xdut.x1.dis)
let vmid = vsup/2
set failed = 0

* Locate the trip point, sweeping down so that the latch settles first in
* its one state above the trip point. Below it the latch has two states, and
* every point there costs a gmin stepping.
dc vd 20m -20m -500u
let coarse_v = 999
meas dc coarse_v find v(dsrc) when v(xdut.x1.yb)=$&vmid cross=1
if coarse_v > 900
  echo "Error: YB never crosses VDD/2 between -20 and 20 mV"
  set failed = 1
end
set near = "$&coarse_v"

* Narrow it in 10 uV steps
let start = $near + 0.6m
let stop = $near - 0.6m
dc vd $&start $&stop -10u
let medium_v = 999
meas dc medium_v find v(dsrc) when v(xdut.x1.yb)=$&vmid cross=1
if medium_v > 900
  echo "Error: the 10 uV sweep missed the trip point"
  set failed = 1
end
set near = "$&medium_v"

* Read it in 0.25 uV steps, with the first-stage slope
let start = $near + 15u
let stop = $near - 15u
dc vd $&start $&stop -0.25u
let slope = deriv(v(xdut.x1.y))/deriv(v(d))
let trip_v = 999
let ytrip_v = 999
let slope_at_trip = 0
meas dc trip_v find v(d) when v(xdut.x1.yb)=$&vmid cross=1
meas dc ytrip_v find v(xdut.x1.y) when v(xdut.x1.yb)=$&vmid cross=1
meas dc slope_at_trip find slope when v(xdut.x1.yb)=$&vmid cross=1
if trip_v > 900 or ytrip_v > 900
  echo "Error: the 0.25 uV sweep missed the trip point"
  set failed = 1
end
set trip = "$&trip_v"
set ytrip = "$&ytrip_v"
set slope = "$&slope_at_trip"

* Hold the drain at the trip point and check the first stage sits there
alter vd dc = $trip
op
let dop = v(d)
let yop = v(xdut.x1.y)
let ybop = v(xdut.x1.yb)
let gop = v(gate)
let disop = v(xdut.x1.dis)
echo "operating point: D $&dop V, Y $&yop V, YB $&ybop V, GATE $&gop V, DIS $&disop V"
if abs(dop - $trip) > 2u
  echo "Error: D sits at $&dop V, away from the trip point $trip V"
  set failed = 1
end
if abs(yop - $ytrip) > 20m
  echo "Error: Y sits at $&yop V, away from its trip level $ytrip V"
  set failed = 1
end

* Read the first-stage gain and bandwidth from D to Y
ac dec 20 1 100meg
let hdb = db(v(xdut.x1.y)/v(d))
let gain = mag(v(xdut.x1.y)[0]/v(d)[0])
let gain_source = mag(v(xdut.x1.y)[0])
let follow = mag(v(d)[0])
let level = hdb[0] - 3
let f3db_hz = 0
meas ac f3db_hz when hdb=$&level fall=1
if f3db_hz <= 0
  echo "Error: the first stage shows no -3 dB point below 100 MHz"
  set failed = 1
end

* Check that D follows its source within 0.1%, because a switch that closed
* a loop back to D would shape the noise.
if abs(follow - 1) > 1m
  echo "Error: D follows its source by $&follow, so the switch closes a loop"
  set failed = 1
end
echo "slope of the sweep $slope, gain from .ac $&gain"
set gain = "$&gain"
set gain_source = "$&gain_source"
set f3db = "$&f3db_hz"

* Estimate the noise at the decision by .noise on the first stage at its DC
* trip point, because ngspice has no periodic noise analysis and its devices
* are silent in transient. Clear the save list first, since it would leave
* .noise with no vectors.
delete all
noise v(xdut.x1.y) vd dec 20 1 100meg
set total = "$&onoise_total"
setplot previous
let hz = frequency[60]
let density = inoise_spectrum[60]
let ratio = onoise_spectrum[0]/inoise_spectrum[0]
if abs(hz - 1k) > 1
  echo "Error: the noise sweep has no point at 1 kHz"
  set failed = 1
end
if abs(ratio/$gain_source - 1) > 0.01
  echo "Error: .noise sees a gain of $&ratio, not $gain_source as .ac does"
  set failed = 1
end
set density = "$&density"

* Integrate again from the input frequency up
noise v(xdut.x1.y) vd dec 20 120 100meg
set total_hf = "$&onoise_total"

* Report figures, referred to D with the low-frequency gain
if $failed = 0
  let trip_mv = $trip*1e3
  let gain = $gain
  let bandwidth_khz = $f3db/1e3
  let noise_uv_rms = $total/$gain*1e6
  let noise_uv_rms_above_120hz = $total_hf/$gain*1e6
  let density_nv_1khz = $density*1e9
  echo "trip_mv = $&trip_mv"
  echo "gain = $&gain"
  echo "bandwidth_khz = $&bandwidth_khz"
  echo "noise_uv_rms = $&noise_uv_rms"
  echo "noise_uv_rms_above_120hz = $&noise_uv_rms_above_120hz"
  echo "density_nv_1khz = $&density_nv_1khz"
else
  echo "Error: a check failed, so no figure is printed"
end
rusage time
.endc
.end
