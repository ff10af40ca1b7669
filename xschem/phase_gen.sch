v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -200 0 0 {name=p1 lab=VIP}
C {ipin.sym} -600 -160 0 0 {name=p2 lab=VIN}
C {iopin.sym} -600 -120 0 0 {name=p3 lab=VDD}
C {iopin.sym} -600 -80 0 0 {name=p4 lab=VSS}
C {opin.sym} -600 -40 0 0 {name=p5 lab=P1B}
C {opin.sym} -600 0 0 0 {name=p6 lab=P2B}
T {Phase generator} -600 -320 0 0 0.4 0.4 {}
T {Input stages} -200 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPI1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -30 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=VIN}
T {lvt 4/2 u against two 8 u nfets: trip at 0.58 to 0.73 VDD, so a phase
engages before the rising input can pass VREC; the stack keeps the crowbar
on the slow input crossing under 0.5 uA} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MNI1 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l11 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 180 0 1 {name=l12 sig_type=std_logic lab=NI1}
C {lab_pin.sym} 20 150 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 150 0 0 {name=l14 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 350 0 0 {name=MPI2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 380 0 1 {name=l15 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 20 320 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 350 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 350 0 0 {name=l18 sig_type=std_logic lab=VIP}
T {Same stage on VIP} 60 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNI2 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l19 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 20 530 0 1 {name=l20 sig_type=std_logic lab=NI2}
C {lab_pin.sym} 20 500 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 500 0 0 {name=l22 sig_type=std_logic lab=VIP}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MNJ1 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l500 sig_type=std_logic lab=NI1}
C {lab_pin.sym} 320 180 0 1 {name=l501 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 150 0 1 {name=l502 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 150 0 0 {name=l503 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MNJ2 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l510 sig_type=std_logic lab=NI2}
C {lab_pin.sym} 320 530 0 1 {name=l511 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 500 0 1 {name=l512 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 500 0 0 {name=l513 sig_type=std_logic lab=VIP}
T {Lower half of the input stack} 360 130 0 0 0.2 0.2 {}
T {Cross-coupled NANDs} 700 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPA1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l23 sig_type=std_logic lab=N1}
C {lab_pin.sym} 920 -30 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 0 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l26 sig_type=std_logic lab=CLK}
T {L=0.5 u limits the crowbar while CLK or CLKB
moves over a few us} 960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPB1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l27 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1220 -30 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l30 sig_type=std_logic lab=P2B}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=MNA1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 120 0 1 {name=l31 sig_type=std_logic lab=N1}
C {lab_pin.sym} 920 180 0 1 {name=l32 sig_type=std_logic lab=NS1}
C {lab_pin.sym} 920 150 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 150 0 0 {name=l34 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MNB1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l35 sig_type=std_logic lab=NS1}
C {lab_pin.sym} 920 330 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 300 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 300 0 0 {name=l38 sig_type=std_logic lab=P2B}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MPA2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 630 0 1 {name=l39 sig_type=std_logic lab=N2}
C {lab_pin.sym} 920 570 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 600 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 600 0 0 {name=l42 sig_type=std_logic lab=CLKB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPB2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l43 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1220 570 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 600 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l46 sig_type=std_logic lab=P1B}
C {sky130_fd_pr/nfet_01v8.sym} 900 750 0 0 {name=MNA2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 720 0 1 {name=l47 sig_type=std_logic lab=N2}
C {lab_pin.sym} 920 780 0 1 {name=l48 sig_type=std_logic lab=NS2}
C {lab_pin.sym} 920 750 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 750 0 0 {name=l50 sig_type=std_logic lab=CLKB}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=MNB2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 870 0 1 {name=l51 sig_type=std_logic lab=NS2}
C {lab_pin.sym} 920 930 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 900 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 900 0 0 {name=l54 sig_type=std_logic lab=P1B}
T {Delay chain to P1B} -200 1180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MPA10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l55 sig_type=std_logic lab=A1}
C {lab_pin.sym} 20 1270 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1300 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1300 0 0 {name=l58 sig_type=std_logic lab=N1}
T {Minimum buffer} 60 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1450 0 0 {name=MNA10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1420 0 1 {name=l59 sig_type=std_logic lab=A1}
C {lab_pin.sym} 20 1480 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1450 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1450 0 0 {name=l62 sig_type=std_logic lab=N1}
C {sky130_fd_pr/pfet_01v8.sym} 400 1300 0 0 {name=MPD1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1330 0 1 {name=l63 sig_type=std_logic lab=D1}
C {lab_pin.sym} 420 1270 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1300 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 1300 0 0 {name=l66 sig_type=std_logic lab=A1}
T {Fast pull-up: the turn-off edge is not delayed} 460 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1300 0 0 {name=MPC1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1330 0 1 {name=l85 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1320 1270 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 1300 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 1300 0 0 {name=l88 sig_type=std_logic lab=D1}
T {L=1 u limits the crowbar on the slow ramp of D1} 1360 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1450 0 0 {name=MNC1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1420 0 1 {name=l89 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1320 1480 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1450 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1450 0 0 {name=l92 sig_type=std_logic lab=D1}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1300 0 0 {name=MPO1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1330 0 1 {name=l93 sig_type=std_logic lab=PU1}
C {lab_pin.sym} 1820 1270 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1300 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 1300 0 0 {name=l96 sig_type=std_logic lab=C1}
T {Strong pull-up into the edge resistor} 1860 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1450 0 0 {name=MNO1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1420 0 1 {name=l97 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1820 1480 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1450 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 1450 0 0 {name=l100 sig_type=std_logic lab=C1}
T {Delay chain to P2B} -200 2180 0 0 0.3 0.3 {}
T {Sized as the P1B chain so both gaps match} -200 2220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2300 0 0 {name=MPA20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2330 0 1 {name=l101 sig_type=std_logic lab=A2}
C {lab_pin.sym} 20 2270 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2300 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2300 0 0 {name=l104 sig_type=std_logic lab=N2}
C {sky130_fd_pr/nfet_01v8.sym} 0 2450 0 0 {name=MNA20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2420 0 1 {name=l105 sig_type=std_logic lab=A2}
C {lab_pin.sym} 20 2480 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2450 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 2450 0 0 {name=l108 sig_type=std_logic lab=N2}
C {sky130_fd_pr/pfet_01v8.sym} 400 2300 0 0 {name=MPD2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2330 0 1 {name=l109 sig_type=std_logic lab=D2}
C {lab_pin.sym} 420 2270 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 2300 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 2300 0 0 {name=l112 sig_type=std_logic lab=A2}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2300 0 0 {name=MPC2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 2330 0 1 {name=l131 sig_type=std_logic lab=C2}
C {lab_pin.sym} 1320 2270 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 2300 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 2300 0 0 {name=l134 sig_type=std_logic lab=D2}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2450 0 0 {name=MNC2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 2420 0 1 {name=l135 sig_type=std_logic lab=C2}
C {lab_pin.sym} 1320 2480 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 2450 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 2450 0 0 {name=l138 sig_type=std_logic lab=D2}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2300 0 0 {name=MPO2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2330 0 1 {name=l139 sig_type=std_logic lab=PU2}
C {lab_pin.sym} 1820 2270 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 2300 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 2300 0 0 {name=l142 sig_type=std_logic lab=C2}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2450 0 0 {name=MNO2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2420 0 1 {name=l143 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1820 2480 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 2450 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 2450 0 0 {name=l146 sig_type=std_logic lab=C2}
C {sky130_fd_pr/nfet_01v8.sym} 400 1450 0 0 {name=MND1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1420 0 1 {name=l600 sig_type=std_logic lab=DS1}
C {lab_pin.sym} 420 1480 0 1 {name=l601 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1450 0 1 {name=l602 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1450 0 0 {name=l603 sig_type=std_logic lab=A1}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 1600 0 0 {name=RD1 L=330 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 1570 0 1 {name=l604 sig_type=std_logic lab=D1}
C {lab_pin.sym} 700 1630 0 1 {name=l605 sig_type=std_logic lab=DS1}
C {lab_pin.sym} 680 1600 0 0 {name=l606 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 1550 0 0 {name=CD1 L=10 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1520 0 1 {name=l607 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1580 0 1 {name=l608 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 1550 0 1 {name=l609 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 1550 0 0 {name=l610 sig_type=std_logic lab=D1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 1450 0 0 {name=RE1 L=472 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1700 1420 0 1 {name=l611 sig_type=std_logic lab=PU1}
C {lab_pin.sym} 1700 1480 0 1 {name=l612 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1680 1450 0 0 {name=l613 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 2450 0 0 {name=MND2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2420 0 1 {name=l620 sig_type=std_logic lab=DS2}
C {lab_pin.sym} 420 2480 0 1 {name=l621 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 2450 0 1 {name=l622 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 2450 0 0 {name=l623 sig_type=std_logic lab=A2}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 2600 0 0 {name=RD2 L=330 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 2570 0 1 {name=l624 sig_type=std_logic lab=D2}
C {lab_pin.sym} 700 2630 0 1 {name=l625 sig_type=std_logic lab=DS2}
C {lab_pin.sym} 680 2600 0 0 {name=l626 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 2550 0 0 {name=CD2 L=10 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 2520 0 1 {name=l627 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 2580 0 1 {name=l628 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 2550 0 1 {name=l629 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 2550 0 0 {name=l630 sig_type=std_logic lab=D2}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 2450 0 0 {name=RE2 L=472 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1700 2420 0 1 {name=l631 sig_type=std_logic lab=PU2}
C {lab_pin.sym} 1700 2480 0 1 {name=l632 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1680 2450 0 0 {name=l633 sig_type=std_logic lab=VSS}
T {Delay: 310 kOhm into about 5 pF sets the non-overlap at 0.6 to 3.5 us,
with little change over supply because no device current sets it} 460 1430 0 0 0.2 0.2 {}
T {Accumulation capacitor, gate on D1 and the well on VSS:
about 5 pF, flat over the whole swing of D1} 960 1530 0 0 0.2 0.2 {}
T {Edge resistor, about 440 kOhm into 2 pF of combiner gates:
a 1 us turn-off edge, so the pair drains its channel charge
into VREC while it still conducts} 1760 1430 0 0 0.2 0.2 {}
