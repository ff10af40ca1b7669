v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=VDC1}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=VDC2}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=VREC}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=P1B}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=P2B}
C {iopin.sym} -400 0 0 0 {name=p6 lab=VSS}
T {Back-to-back output switches} -400 -320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP11 L=0.15 W=560 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l6 sig_type=std_logic lab=MID1}
C {lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=VDC1}
C {lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=VREC}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=P1B}
T {W=560 u each: the pair under 100 Ohm at 1.0 V, slow and 0 C
Common drains, every well on VREC: the gate's coupling to the well of
MP11 lands on VREC, not on the floating VDC1, and no body diode
conducts from VREC into an idle output} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP13 L=0.15 W=560 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l10 sig_type=std_logic lab=MID1}
C {lab_pin.sym} 20 170 0 1 {name=l11 sig_type=std_logic lab=VREC}
C {lab_pin.sym} 20 200 0 1 {name=l12 sig_type=std_logic lab=VREC}
C {lab_pin.sym} -20 200 0 0 {name=l13 sig_type=std_logic lab=P1B}
T {Same size as MP11 to share the drop} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP12 L=0.15 W=560 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l14 sig_type=std_logic lab=MID2}
C {lab_pin.sym} 620 -30 0 1 {name=l15 sig_type=std_logic lab=VDC2}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=VREC}
C {lab_pin.sym} 580 0 0 0 {name=l17 sig_type=std_logic lab=P2B}
T {Phase 2 pair, mirror of MP11} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MP14 L=0.15 W=560 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l18 sig_type=std_logic lab=MID2}
C {lab_pin.sym} 620 170 0 1 {name=l19 sig_type=std_logic lab=VREC}
C {lab_pin.sym} 620 200 0 1 {name=l20 sig_type=std_logic lab=VREC}
C {lab_pin.sym} 580 200 0 0 {name=l21 sig_type=std_logic lab=P2B}
T {Mirror of MP13} 660 180 0 0 0.2 0.2 {}
