v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VIP}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VIN}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=VDC1}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=VDC2}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=VSS}
T {Cross-coupled input pfets} -400 -320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=960 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l5 sig_type=std_logic lab=VIP}
C {lab_pin.sym} 20 -30 0 1 {name=l6 sig_type=std_logic lab=VDC1}
C {lab_pin.sym} 20 0 0 1 {name=l7 sig_type=std_logic lab=VDC1}
C {lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=VIN}
T {W=960 u: under 40 Ohm with 0.9 V of gate drive at slow and 0 C, about 6 Ohm at 1.3 V
wider than the combiner pfets because the transducer drives its gate
Well on its own output so the body diode charges it at cold start} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP2 L=0.15 W=960 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l9 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 20 270 0 1 {name=l10 sig_type=std_logic lab=VDC2}
C {lab_pin.sym} 20 300 0 1 {name=l11 sig_type=std_logic lab=VDC2}
C {lab_pin.sym} -20 300 0 0 {name=l12 sig_type=std_logic lab=VIP}
T {Mirror of MP1 for the negative half} 60 280 0 0 0.2 0.2 {}
