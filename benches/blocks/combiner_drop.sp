* Combiner pair drop at 300 uA
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/power_pmos.spice
.include ../../build/netlist/combiner.spice
.param vdd=1.3
.param ipk=300u
.csparam ipk_c={ipk}

* phase 1: transducer into VIP, VIN returned through the on nfet switch
itr1 vin1 vip1 pwl(0 0 20u 0 70u 'ipk')
rtr1 vip1 vin1 1meg
rsw1 vin1 0 65
xpmos1 vip1 vin1 pdc1 pdc2 0 power_pmos
vpair1 pdc1 vdc1 0
xcomb1 vdc1 pdc2 vrec1 p1b1 p2b1 0 combiner

* phase 1: VREC held at vdd on Crec, loaded by Rrec
vsup1 sup1 0 'vdd'
rsup1 sup1 vrec1 5
crec1 vrec1 0 10u
rrec1 vrec1 0 12k

* phase 1: P1B pulled low with a 0.2 us edge, P2B idle at VREC
vph1 ph1 0 pwl(0 'vdd' 10u 'vdd' 10.2u 0)
rph1 ph1 p1b1 1k
ridle1 vrec1 p2b1 1k

* phase 2: mirror of phase 1, transducer into VIN
itr2 vip2 vin2 pwl(0 0 20u 0 70u 'ipk')
rtr2 vin2 vip2 1meg
rsw2 vip2 0 65
xpmos2 vip2 vin2 qdc1 qdc2 0 power_pmos
vpair2 qdc2 vdc2 0
xcomb2 qdc1 vdc2 vrec2 p1b2 p2b2 0 combiner

vsup2 sup2 0 'vdd'
rsup2 sup2 vrec2 5
crec2 vrec2 0 10u
rrec2 vrec2 0 12k

vph2 ph2 0 pwl(0 'vdd' 10u 'vdd' 10.2u 0)
rph2 ph2 p2b2 1k
ridle2 vrec2 p1b2 1k

.control
set num_threads=1
save v(vdc1) v(vrec1) i(vpair1) v(vdc2) v(vrec2) i(vpair2)
tran 0.1u 160u

* measure once the current has settled
meas tran ipair1 avg i(vpair1) from=150u to=160u
meas tran vdc1_avg avg v(vdc1) from=150u to=160u
meas tran vrec1_avg avg v(vrec1) from=150u to=160u
meas tran ipair2 avg i(vpair2) from=150u to=160u
meas tran vdc2_avg avg v(vdc2) from=150u to=160u
meas tran vrec2_avg avg v(vrec2) from=150u to=160u

* print each pair's drop only if it carries the full current
let current = vector(2)
let drop = vector(2)
let current[0] = ipair1
let current[1] = ipair2
let drop[0] = vdc1_avg - vrec1_avg
let drop[1] = vdc2_avg - vrec2_avg
let index = 0
while index < 2
  let phase = index + 1
  let microamps = current[index] * 1e6
  let millivolts = drop[index] * 1e3
  echo "combiner_drop: P$&phase pair carries $&microamps uA"
  if abs(current[index] / ipk_c - 1) < 0.01
    echo "drop_mv = $&millivolts"
  else
    echo "combiner_drop: P$&phase pair current is not 300 uA, no drop printed"
  end
  let index = index + 1
end

* Report the analysis time for the CPU table
rusage time
.endc
.end
