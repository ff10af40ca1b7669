* Clamp shunt current during a supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/clamp.spice

* Code 13 is the nominal trim at tt. Each row sets its corner's own code,
* because a low code at ss trips the clamp after a 10 us ramp.
.param code=13 tramp=10u vtop=1.6
.param tstop={tramp + 2m} tmax={tramp / 50}
.func bit(value, index) {floor(value / pow(2, index)) - 2 * floor(value / pow(2, index + 1))}
.csparam tramp_c={tramp}
.csparam tstop_c={tstop}
.csparam tmax_c={tmax}

* Ramp VREC from zero through its source resistance, ammeter into the VREC
* pin. 1 uF lets VREC follow a 10 us ramp within about a microsecond.
Vforce force 0 pwl(0 0 {tramp} {vtop})
Rforce force vrec 1
Crec vrec 0 1u
Vshunt vrec pin 0
Rstrap vrec vddc 2
Cstrap vddc 0 50f

* Drive the trim pins at VREC levels
Etc4 tc4_drive 0 vrec 0 {bit(code, 4)}
Etc3 tc3_drive 0 vrec 0 {bit(code, 3)}
Etc2 tc2_drive 0 vrec 0 {bit(code, 2)}
Etc1 tc1_drive 0 vrec 0 {bit(code, 1)}
Etc0 tc0_drive 0 vrec 0 {bit(code, 0)}
Rtc4 tc4_drive tc4 100k
Rtc3 tc3_drive tc3 100k
Rtc2 tc2_drive tc2 100k
Rtc1 tc1_drive tc1 100k
Rtc0 tc0_drive tc0 100k

Xdut pin vddc 0 clamp tc4 tc3 tc2 tc1 tc0 clamp
Cflag clamp 0 50f

.control
set num_threads=1
save v(vrec) v(clamp) i(vshunt)
let step = tramp_c / 50
tran $&step $&tstop_c 0 $&tmax_c

* Preset every result, because a failed meas keeps the old value
let peak = 1
let flag_v = 999
let end_v = 0
meas tran peak max i(vshunt) from=0 to=$&tstop_c
meas tran flag_v max v(clamp) from=0 to=$&tstop_c
meas tran end_v find v(vrec) at=$&tstop_c
let ramp_us = tramp_c * 1e6
echo "clamp_ramp: ramp of $&ramp_us us to $&end_v V, CLAMP at most $&flag_v V"
let shunt_peak_na = peak * 1e9
print shunt_peak_na

* Report the analysis time for the CPU table
rusage time
.endc
.end
