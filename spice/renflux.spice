* Renflux top level

* Core with the control supply on its own pin
* VDDC carries the draw of both comparators, both trim DACs, the phase
* generator and the clamp's detector, so that the quiescent testbench can
* measure it apart from VREC.
.subckt renflux_core VIP VIN VREC VDDC VSS
+ TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 GATE1 GATE2
+ TRIMC4 TRIMC3 TRIMC2 TRIMC1 TRIMC0 CLAMP

* power path
Xpower VIPP VINP VDC1 VDC2 VSS power_pmos
Xcombiner VDC1C VDC2C VRECC P1B P2B VSS combiner

* active switches (1 on VIN, 2 on VIP)
Xswitch1 VINS VSS VDDC TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 GATE1 active_switch
Xswitch2 VIPS VSS VDDC TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 GATE2 active_switch

* phase generator
Xphase VIP VIN VDDC VSS P1B P2B phase_gen

* output clamp
* The shunt sits on the VREC pin, past the combiner's wire, and its detector
* runs from VDDC with the rest of the control.
Xclamp VREC VDDC VSS CLAMP TRIMC4 TRIMC3 TRIMC2 TRIMC1 TRIMC0 clamp

* estimated wire loads
* Each power net is a 10 um wide metal run of about 100 um, so 1 Ohm and
* 30 fF; the input nets also carry about 100 fF of pad and bond.
Rvip_p VIP VIPP 1
Rvip_s VIP VIPS 1
Rvin_p VIN VINP 1
Rvin_s VIN VINS 1
Rdc1 VDC1 VDC1C 1
Rdc2 VDC2 VDC2C 1
Rrec VRECC VREC 0.5
Cvip VIP VSS 100f
Cvin VIN VSS 100f
Cvips VIPS VSS 30f
Cvins VINS VSS 30f
Cdc1 VDC1 VSS 30f
Cdc2 VDC2 VSS 30f
Cp1b P1B VSS 20f
Cp2b P2B VSS 20f
Cgate1 GATE1 VSS 5f
Cgate2 GATE2 VSS 5f
Cclamp CLAMP VSS 5f
.ends renflux_core

* Whole IP
.subckt renflux VIP VIN VREC VSS
+ TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 GATE1 GATE2
+ TRIMC4 TRIMC3 TRIMC2 TRIMC1 TRIMC0 CLAMP
Xcore VIP VIN VREC VDDC VSS
+ TRIM1_3 TRIM1_2 TRIM1_1 TRIM1_0 TRIM2_3 TRIM2_2 TRIM2_1 TRIM2_0 GATE1 GATE2
+ TRIMC4 TRIMC3 TRIMC2 TRIMC1 TRIMC0 FLAG renflux_core

* flag wire to the CLAMP pin, about 100 um of 1 um metal 1
* The core's end keeps a net name of its own, because signoff reads an
* instance line that names a net like a drawn cell (clamp) as an instance of
* that cell and renames the probes below it.
Rflag FLAG CLAMP 15

* control supply strap from VREC
Rvddc VREC VDDC 2
Cvddc VDDC VSS 50f
.ends renflux
