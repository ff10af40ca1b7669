* Phase generator non-overlap over one input cycle
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/phase_gen.spice
.include ../../build/netlist/combiner.spice
.param vdd=1.3
.param vrec={vdd} vtop='vrec+0.05' vamp=3.06 fin=120 dead=0.05

* supply: VREC on its Crec, ammeter into the VDD pin
vsup sup 0 'vrec'
rsup sup vrec 10
crec vrec 0 1u
viq vrec vdd 0
vref vref 0 'vrec'

* inputs: clipped half sines through 10 kOhm, both low near the crossing,
* so that each phase waits only for the other to turn off
bvip vip_src 0 v = min(vtop, max(0, vamp*sin(2*pi*fin*time) - dead))
bvin vin_src 0 v = min(vtop, max(0, -vamp*sin(2*pi*fin*time) - dead))
rvip vip_src vip 10k
rvin vin_src vin 10k

xpg vip vin vdd 0 p1b p2b phase_gen

* combiner as the gate load, outputs idle at VREC
xcomb vdc1 vdc2 vrec p1b p2b 0 combiner
rdc1 vdc1 vrec 100
rdc2 vdc2 vrec 100

.control
set num_threads=1
save v(vip) v(vin) v(p1b) v(p2b) i(viq) v(vref)

* Cap the step at 0.1 us, because a 2 us step jumped over both phase edges
* and read a zero gap.
tran 0.1u 16.67m 0 0.1u
let vr = v(vref)[0]
let off_level = 0.9*vr
echo "phase_gen: VDD = $&vr V, second input cycle"

* Time each gap from the moment one pair is off (its gate above 90% of
* VDD) to the moment the other gate starts to fall (below 90% of VDD).
* Both pairs are still off at that second crossing, so the gap errs short.
meas tran p1_off when v(p1b)=$&off_level rise=1 td=8.333m
meas tran p2_on when v(p2b)=$&off_level fall=1 td=8.333m
meas tran p2_off when v(p2b)=$&off_level rise=1 td=8.333m
meas tran p1_on when v(p1b)=$&off_level fall=1 td=8.333m
let gap_12 = p2_on - p1_off
let gap_21 = p1_on - p2_off
let nonoverlap_us = gap_12 * 1e6
print nonoverlap_us
let nonoverlap_us = gap_21 * 1e6
print nonoverlap_us

* levels
meas tran p1b_lo min v(p1b) from=10m to=12m
meas tran p1b_hi max v(p1b) from=14m to=16m
meas tran p2b_lo min v(p2b) from=14m to=16m
meas tran p2b_hi max v(p2b) from=10m to=12m

* turn-off edge from 10% to 90% of VDD
let low_level = 0.1*vr
meas tran p1_rise_start when v(p1b)=$&low_level rise=1 td=8.333m
let p1_rise_us = (p1_off - p1_rise_start) * 1e6
print p1_rise_us

* quiescent over the second cycle
meas tran iq_avg avg i(viq) from=8.333m to=16.667m
let iq_na = iq_avg * 1e9
print iq_na

* Report the analysis time for the CPU table
rusage time
.endc
.end
