* Clamp supply draw below the supply range and at 1.3 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/clamp.spice

* Code 13 is the nominal trim at tt. Far below the onset the draw barely
* depends on it.
.param code=13
.func bit(value, index) {floor(value / pow(2, index)) - 2 * floor(value / pow(2, index + 1))}

* Hold 0.2 V, ramp to 0.9 V at 20 V/s, hold, then step up to 1.3 V
Vforce force 0 pwl(0 0.2 1m 0.2 36m 0.9 37m 0.9 38m 1.3 43m 1.3)
Rforce force vrec 1
Crec vrec 0 10u

* Ammeters into the VREC pin and, behind the strap, the VDDC pin
Vrec_pin vrec pin 0
Rstrap vrec strap 2
Cstrap strap 0 50f
Vddc_pin strap vddc 0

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
save v(vrec) i(vrec_pin) i(vddc_pin)
tran 10u 43m 0 100u
let draw = i(vrec_pin) + i(vddc_pin)

* Preset every result, because a failed meas keeps the old value
let peak = 1
let settled = 1
let before = 1
let low_v = 0
let high_v = 0
meas tran low_v find v(vrec) at=1m
meas tran high_v find v(vrec) at=37m
meas tran peak max draw from=1m to=37m
meas tran before avg draw from=41m to=42m
meas tran settled avg draw from=42m to=43m
echo "clamp_draw: VREC from $&low_v to $&high_v V, then 1.3 V"

* Print the draw at 1.3 V only once its last two milliseconds agree
let draw_na = peak * 1e9
print draw_na
let before_na = before * 1e9
let settled_na = settled * 1e9
echo "clamp_draw: at 1.3 V $&before_na nA, then $&settled_na nA"
if abs(settled_na - before_na) < 0.05 * abs(settled_na) + 0.1
  let draw_1v3_na = settled_na
  print draw_1v3_na
else
  echo "clamp_draw: the draw at 1.3 V is still moving, no figure printed"
end

* Report the analysis time for the CPU table
rusage time
.endc
.end
