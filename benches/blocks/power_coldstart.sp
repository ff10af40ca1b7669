* Combiner conduction at cold start, tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/phase_gen.spice
.include ../../build/netlist/combiner.spice
.temp 27
.param vcold=0.2 vtop=1.5 tramp=1m

* nearly empty Crec, the phase generator runs from it
vsup sup 0 'vcold'
rsup sup vrec 10
crec vrec 0 1u
vref vref 0 'vcold'

* VDC1 ramped through 100 Ohm, VIP follows it, VIN held low
vdc dc_src 0 pwl(0 0 'tramp' 'vtop')
rdc dc_src vdc1 100
rvip dc_src vip 10k
rvin 0 vin 10k
rdc2 vdc2 0 1meg

xpg vip vin vrec 0 p1b p2b phase_gen

* ammeter from the combiner into VREC
xcomb vdc1 vdc2 vrecc p1b p2b 0 combiner
vam vrecc vrec 0

.control
set num_threads=1
save v(vdc1) v(vrec) v(p1b) v(p2b) i(vam)
tran 1u 1m 0 1u
echo "power_coldstart: tt 27 C, VREC = 0.2 V, VDC1 ramped to 1.5 V"

* phase levels from the starved supply
meas tran p1b_max max v(p1b) from=0.1m to=1m
meas tran p2b_min min v(p2b) from=0.1m to=1m

* current into VREC against VDC1
meas tran vdc1_at_1u find v(vdc1) when i(vam)=1u rise=1
meas tran vdc1_at_100u find v(vdc1) when i(vam)=100u rise=1
meas tran i_at_0p9 find i(vam) when v(vdc1)=0.9 rise=1
meas tran i_at_1p2 find i(vam) when v(vdc1)=1.2 rise=1
meas tran i_end avg i(vam) from=0.99m to=1m
meas tran vdc1_end avg v(vdc1) from=0.99m to=1m
meas tran vrec_end avg v(vrec) from=0.99m to=1m
let r_pair = (vdc1_end - vrec_end) / i_end
meas tran p1b_end find v(p1b) at=1m
print p1b_end p1b_max p2b_min vdc1_at_1u vdc1_at_100u i_at_0p9 i_at_1p2 i_end vdc1_end r_pair
.endc
.end
