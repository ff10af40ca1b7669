* Clamp shunt current at 1.63 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/clamp.spice

* Code 0 places the onset lowest, so that 1.75 V on VDDC reads as clamped
* at every corner and sample. The shunt's own drive does not depend on it.
.param code=0 vrec=1.63 vddc=1.75
.func bit(value, index) {floor(value / pow(2, index)) - 2 * floor(value / pow(2, index + 1))}

* Force VREC through its source resistance, ammeter into the VREC pin
* The 1 Ohm source drops about 3 mV at full current, so the shunt sees a
* little less than 1.63 V and the figure errs low.
Vforce force 0 {vrec}
Rforce force vrec 1
Crec vrec 0 10u
Vshunt vrec pin 0

* Hold VDDC above the onset through the strap
Vdetect detect 0 {vddc}
Rstrap detect vddc 2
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
tran 2u 1m 0 5u

* Preset every result, because a failed meas keeps the old value
let shunt = 0
let pin_v = 0
let flag_v = 0

* Average over the last 100 us
meas tran shunt avg i(vshunt) from=0.9m to=1m
meas tran pin_v avg v(vrec) from=0.9m to=1m
meas tran flag_v min v(clamp) from=0.9m to=1m
echo "clamp_shunt: VREC pin at $&pin_v V, CLAMP at least $&flag_v V"
let shunt_ma = shunt * 1e3
print shunt_ma

* Report the analysis time for the CPU table
rusage time
.endc
.end
