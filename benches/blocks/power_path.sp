* Power path on-resistance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/power_pmos.spice
.include ../../build/netlist/combiner.spice
.param vdd=1.3
.param vrec={vdd} ipk=300u
.csparam vrec_c={vrec}

* transducer as a current source with its 1 MOhm, ammeter into VIP
itr 0 src pwl(0 0 20u 0 70u 'ipk')
rtr src 0 1meg
vmeas src vip 0
vvin vin_src 0 0
rvin vin_src vin 10

* output held by Crec and a stiff supply
vrec rec_src 0 'vrec'
rrec rec_src vrec 10
crec vrec 0 10u ic='vrec'
rload vrec 0 12k

* gates through 10 kOhm, phase 1 on at 10 us
vp1 p1_src 0 pwl(0 'vrec' 10u 'vrec' 10.1u 0)
rp1 p1_src p1b 10k
vp2 p2_src 0 'vrec'
rp2 p2_src p2b 10k

xpmos vip vin vdc1 vdc2 0 power_pmos
xcomb vdc1 vdc2 vrec p1b p2b 0 combiner

* idle pair check: own copy, P1B high, VDC1 forced to 0 V then VREC + 0.3 V
vrec2 vrec2 0 'vrec'
vidle idle_src 0 pwl(0 0 100u 0 110u 'vrec+0.3')
ridle idle_src vdc1i 100
vp1i p1i 0 'vrec'
vp2i p2i 0 'vrec'
xcombi vdc1i vdc2i vrec2 p1i p2i 0 combiner
rvdc2i vdc2i 0 1meg

.control
set num_threads=1
save v(vip) v(vin) v(vdc1) v(vrec) v(xcomb.mid1) i(vmeas) v(p1b) i(vidle) i(vrec2) v(vdc1i)
tran 0.1u 200u uic
let vr = vrec_c
echo "power_path: VREC = $&vr V, 300 uA"

* on-resistance at full current
meas tran imp avg i(vmeas) from=150u to=160u
meas tran vvip avg v(vip) from=150u to=160u
meas tran vvdc1 avg v(vdc1) from=150u to=160u
meas tran vmid avg v(xcomb.mid1) from=150u to=160u
meas tran vvrec avg v(vrec) from=150u to=160u
let r_mp1 = (vvip - vvdc1) / imp
let r_mp11 = (vvdc1 - vmid) / imp
let r_mp13 = (vmid - vvrec) / imp
let r_path = (vvip - vvrec) / imp
print imp r_mp1 r_mp11 r_mp13 r_path

* idle pair leakage with VDC1 at 0 V and at VREC + 0.3 V
meas tran ileak0 avg i(vidle) from=80u to=90u
meas tran ileak1 avg i(vidle) from=180u to=190u
meas tran irec1 avg i(vrec2) from=180u to=190u
meas tran vidle1 avg v(vdc1i) from=180u to=190u
print ileak0 ileak1 irec1 vidle1
.endc
.end
