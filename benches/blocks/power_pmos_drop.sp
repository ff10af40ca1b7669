* Power pfet drop at full transducer current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/power_pmos.spice
.include ../../build/netlist/combiner.spice
.param vdd=1.3
.param ipk=300u
.csparam vrec_c={vdd}

* Phase 1 case: transducer into VIP, VIN back to ground through the on
* switch, ammeter on the conducting output
itr1 0 vip1 pwl(0 0 20u 0 70u 'ipk')
rtr1 vip1 0 1meg
rsw1 vin1 0 65
xpmos1 vip1 vin1 vdc1a vdc2a 0 power_pmos
vmeas1 vdc1a out1a 0

* Phase 1 combiner into its own VREC on Crec
vp1a p1a_src 0 0
rp1a p1a_src p1a 1k
vp2a p2a_src 0 'vdd'
rp2a p2a_src p2a 1k
xcomb1 out1a vdc2a vreca p1a p2a 0 combiner
vreca reca_src 0 'vdd'
rreca reca_src vreca 5
creca vreca 0 10u

* Phase 2 case, the mirror: transducer into VIN, VIP back through the switch
itr2 0 vin2 pwl(0 0 20u 0 70u 'ipk')
rtr2 vin2 0 1meg
rsw2 vip2 0 65
xpmos2 vip2 vin2 vdc1b vdc2b 0 power_pmos
vmeas2 vdc2b out2b 0

* Phase 2 combiner into its own VREC on Crec
vp1b p1b_src 0 'vdd'
rp1b p1b_src p1b 1k
vp2b p2b_src 0 0
rp2b p2b_src p2b 1k
xcomb2 vdc1b out2b vrecb p1b p2b 0 combiner
vrecb recb_src 0 'vdd'
rrecb recb_src vrecb 5
crecb vrecb 0 10u

.control
set num_threads=1
save v(vip1) v(vin1) v(vdc1a) v(vreca) i(vmeas1) v(vip2) v(vin2) v(vdc2b) v(vrecb) i(vmeas2)
tran 0.5u 300u
let vr = vrec_c
echo "power_pmos_drop: VREC = $&vr V, 300 uA ramped in over 50 us"

* Preset every result, because a failed meas keeps the old value
let i1 = 0
let i2 = 0
let vg1 = 0
let vg2 = 0
let d1 = 999
let d2 = 999

* Average over the last 50 us, five Crec time constants after the ramp
let drop1 = v(vip1) - v(vdc1a)
let gate1 = v(vip1) - v(vin1)
let drop2 = v(vin2) - v(vdc2b)
let gate2 = v(vin2) - v(vip2)
meas tran i1 avg i(vmeas1) from=250u to=300u
meas tran d1 avg drop1 from=250u to=300u
meas tran vg1 avg gate1 from=250u to=300u
meas tran i2 avg i(vmeas2) from=250u to=300u
meas tran d2 avg drop2 from=250u to=300u
meas tran vg2 avg gate2 from=250u to=300u

* Report the current and gate drive behind each figure
let i1_ua = i1 * 1e6
let i2_ua = i2 * 1e6
echo "power_pmos_drop: MP1 $&i1_ua uA at |Vgs| $&vg1 V, MP2 $&i2_ua uA at |Vgs| $&vg2 V"

* Print the drops only when both currents are within 1% of 300 uA
* The 1 MOhm across each source takes up to 0.6%. A larger shortfall means
* current went elsewhere and the drop would read low, so the run then gives
* no figure and the row fails.
if abs(i1_ua - 300) < 3 & abs(i2_ua - 300) < 3
  let drop_mv = d1 * 1000
  print drop_mv
  let drop_mv = d2 * 1000
  print drop_mv
else
  echo "power_pmos_drop: current is not 300 uA, no drop printed"
end

* Report the analysis time for the CPU table
rusage time
.endc
.end
