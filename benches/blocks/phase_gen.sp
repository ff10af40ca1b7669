* Phase generator over one input cycle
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

* inputs: clipped half sines through 10 kOhm, both low near the crossing
bvip vip_src 0 v = min(vtop, max(0, vamp*sin(2*pi*fin*time) - dead))
bvin vin_src 0 v = min(vtop, max(0, -vamp*sin(2*pi*fin*time) - dead))
rvip vip_src vip 10k
rvin vin_src vin 10k

xpg vip vin vdd 0 p1b p2b phase_gen

* combiner as the gate load, outputs idle at VREC
xcomb vdc1 vdc2 vrec p1b p2b combiner
rdc1 vdc1 vrec 100
rdc2 vdc2 vrec 100

.control
set num_threads=1
save v(vip) v(vin) v(p1b) v(p2b) i(viq) v(vref)

* Cap the step at 0.1 us, because a 2 us step jumped over both phase edges
* and read a zero gap.
tran 0.1u 16.67m 0 0.1u
let vr = v(vref)[0]
let half = vr/2
echo "phase_gen: VDD = $&vr V, second input cycle"

* levels
meas tran p1b_lo min v(p1b) from=10m to=12m
meas tran p1b_hi max v(p1b) from=14m to=16m
meas tran p2b_lo min v(p2b) from=14m to=16m
meas tran p2b_hi max v(p2b) from=10m to=12m

* input crossings, positive half then negative half
meas tran vip_up_half when v(vip)=$&half rise=1 td=8.333m
meas tran vip_up_rec when v(vip)=$&vr rise=1 td=8.333m
meas tran vip_dn_rec when v(vip)=$&vr fall=1 td=8.333m
meas tran vip_dn_half when v(vip)=$&half fall=1 td=8.333m
meas tran vin_up_half when v(vin)=$&half rise=1 td=8.333m
meas tran vin_up_rec when v(vin)=$&vr rise=1 td=8.333m
meas tran vin_dn_rec when v(vin)=$&vr fall=1 td=4.5m
meas tran vin_dn_half when v(vin)=$&half fall=1 td=4.5m

* phase edges at VDD/2
meas tran p2_off when v(p2b)=$&half rise=1 td=8.333m
meas tran p1_on when v(p1b)=$&half fall=1 td=8.333m
meas tran p1_off when v(p1b)=$&half rise=1 td=8.333m
meas tran p2_on when v(p2b)=$&half fall=1 td=8.333m

echo "timing in us"
let gap_12 = (p2_on - p1_off) * 1e6
let gap_21 = (p1_on - p2_off) * 1e6
let p1_on_before_rec = (vip_up_rec - p1_on) * 1e6
let p1_on_after_half = (p1_on - vip_up_half) * 1e6
let p1_off_after_rec = (p1_off - vip_dn_rec) * 1e6
let p1_off_after_vin_half = (p1_off - vin_up_half) * 1e6
let p2_on_before_rec = (vin_up_rec - p2_on) * 1e6
let p2_on_after_half = (p2_on - vin_up_half) * 1e6
let p2_off_after_rec = (p2_off - vin_dn_rec) * 1e6
let p2_off_after_vip_half = (p2_off - vip_up_half) * 1e6
print gap_12 gap_21
print p1_on_after_half p1_on_before_rec p1_off_after_rec p1_off_after_vin_half
print p2_on_after_half p2_on_before_rec p2_off_after_rec p2_off_after_vip_half

* quiescent over the second cycle
meas tran iq_avg avg i(viq) from=8.333m to=16.667m
meas tran iq_max max i(viq) from=8.333m to=16.667m
let iq_na = iq_avg * 1e9
print iq_na
.endc
.end
