v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Four-bit steered trim DAC} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -1000 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1000 -70 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1000 -40 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -1000 -10 0 0 {name=p4 lab=T3}
C {ipin.sym} -1000 20 0 0 {name=p5 lab=T2}
C {ipin.sym} -1000 50 0 0 {name=p6 lab=T1}
C {ipin.sym} -1000 80 0 0 {name=p7 lab=T0}
C {iopin.sym} -1000 110 0 0 {name=p8 lab=IOUTA}
C {iopin.sym} -1000 140 0 0 {name=p9 lab=IOUTB}
T {Bit inverters} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPI0 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=T0}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {MPI0: static bit inverter, long against lvt leakage} 110 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MNI0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 20 190 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 160 0 0 {name=l7 sig_type=std_logic lab=T0}
C {lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {MNI0: static bit inverter} 110 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 0 0 0 {name=MPI1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l9 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 440 -30 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 0 0 0 {name=l11 sig_type=std_logic lab=T1}
C {lab_pin.sym} 440 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {MPI1: static bit inverter, long against lvt leakage} 530 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 160 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 130 0 1 {name=l13 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 440 190 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 160 0 0 {name=l15 sig_type=std_logic lab=T1}
C {lab_pin.sym} 440 160 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {MNI1: static bit inverter} 530 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 0 0 0 {name=MPI2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l17 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 860 -30 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l19 sig_type=std_logic lab=T2}
C {lab_pin.sym} 860 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {MPI2: static bit inverter, long against lvt leakage} 950 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 160 0 0 {name=MNI2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 130 0 1 {name=l21 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 860 190 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 160 0 0 {name=l23 sig_type=std_logic lab=T2}
C {lab_pin.sym} 860 160 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {MNI2: static bit inverter} 950 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 0 0 0 {name=MPI3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l25 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 1280 -30 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 0 0 0 {name=l27 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1280 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {MPI3: static bit inverter, long against lvt leakage} 1370 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 160 0 0 {name=MNI3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 130 0 1 {name=l29 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 1280 190 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 160 0 0 {name=l31 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1280 160 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {MNI3: static bit inverter} 1370 150 0 0 0.15 0.15 {}
T {Unit cells: source, A switch, B switch} 0 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 320 0 0 {name=MU1 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l33 sig_type=std_logic lab=U1}
C {lab_pin.sym} 20 290 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 320 0 0 {name=l35 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 320 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {MU1: unit of bit 0, 18 um2 for matching} 110 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=MSA1 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l37 sig_type=std_logic lab=IOUTA}
C {lab_pin.sym} 20 510 0 1 {name=l38 sig_type=std_logic lab=U1}
C {lab_pin.sym} -20 480 0 0 {name=l39 sig_type=std_logic lab=T0}
C {lab_pin.sym} 20 480 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {MSA1: to A when the bit is high} 110 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 640 0 0 {name=MSB1 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l41 sig_type=std_logic lab=IOUTB}
C {lab_pin.sym} 20 670 0 1 {name=l42 sig_type=std_logic lab=U1}
C {lab_pin.sym} -20 640 0 0 {name=l43 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 20 640 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {MSB1: to B when the bit is low} 110 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 320 0 0 {name=MU2 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 350 0 1 {name=l45 sig_type=std_logic lab=U2}
C {lab_pin.sym} 440 290 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 320 0 0 {name=l47 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 440 320 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {MU2: unit of bit 1, 18 um2 for matching} 530 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 480 0 0 {name=MSA2 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 450 0 1 {name=l49 sig_type=std_logic lab=IOUTA}
C {lab_pin.sym} 440 510 0 1 {name=l50 sig_type=std_logic lab=U2}
C {lab_pin.sym} 400 480 0 0 {name=l51 sig_type=std_logic lab=T1}
C {lab_pin.sym} 440 480 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {MSA2: to A when the bit is high} 530 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 640 0 0 {name=MSB2 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 610 0 1 {name=l53 sig_type=std_logic lab=IOUTB}
C {lab_pin.sym} 440 670 0 1 {name=l54 sig_type=std_logic lab=U2}
C {lab_pin.sym} 400 640 0 0 {name=l55 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 440 640 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {MSB2: to B when the bit is low} 530 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 320 0 0 {name=MU3 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 350 0 1 {name=l57 sig_type=std_logic lab=U3}
C {lab_pin.sym} 860 290 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 320 0 0 {name=l59 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 860 320 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {MU3: unit of bit 1, 18 um2 for matching} 950 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 480 0 0 {name=MSA3 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 450 0 1 {name=l61 sig_type=std_logic lab=IOUTA}
C {lab_pin.sym} 860 510 0 1 {name=l62 sig_type=std_logic lab=U3}
C {lab_pin.sym} 820 480 0 0 {name=l63 sig_type=std_logic lab=T1}
C {lab_pin.sym} 860 480 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {MSA3: to A when the bit is high} 950 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 640 0 0 {name=MSB3 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 610 0 1 {name=l65 sig_type=std_logic lab=IOUTB}
C {lab_pin.sym} 860 670 0 1 {name=l66 sig_type=std_logic lab=U3}
C {lab_pin.sym} 820 640 0 0 {name=l67 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 860 640 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {MSB3: to B when the bit is low} 950 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 320 0 0 {name=MU4 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 350 0 1 {name=l69 sig_type=std_logic lab=U4}
C {lab_pin.sym} 1280 290 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 320 0 0 {name=l71 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1280 320 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {MU4: unit of bit 2, 18 um2 for matching} 1370 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 480 0 0 {name=MSA4 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 450 0 1 {name=l73 sig_type=std_logic lab=IOUTA}
C {lab_pin.sym} 1280 510 0 1 {name=l74 sig_type=std_logic lab=U4}
C {lab_pin.sym} 1240 480 0 0 {name=l75 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1280 480 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {MSA4: to A when the bit is high} 1370 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 640 0 0 {name=MSB4 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 610 0 1 {name=l77 sig_type=std_logic lab=IOUTB}
C {lab_pin.sym} 1280 670 0 1 {name=l78 sig_type=std_logic lab=U4}
C {lab_pin.sym} 1240 640 0 0 {name=l79 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 1280 640 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {MSB4: to B when the bit is low} 1370 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 320 0 0 {name=MU5 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 350 0 1 {name=l81 sig_type=std_logic lab=U5}
C {lab_pin.sym} 1700 290 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 320 0 0 {name=l83 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1700 320 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {MU5: unit of bit 2, 18 um2 for matching} 1790 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 480 0 0 {name=MSA5 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 450 0 1 {name=l85 sig_type=std_logic lab=IOUTA}
C {lab_pin.sym} 1700 510 0 1 {name=l86 sig_type=std_logic lab=U5}
C {lab_pin.sym} 1660 480 0 0 {name=l87 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1700 480 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {MSA5: to A when the bit is high} 1790 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 640 0 0 {name=MSB5 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 610 0 1 {name=l89 sig_type=std_logic lab=IOUTB}
C {lab_pin.sym} 1700 670 0 1 {name=l90 sig_type=std_logic lab=U5}
C {lab_pin.sym} 1660 640 0 0 {name=l91 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 1700 640 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {MSB5: to B when the bit is low} 1790 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 320 0 0 {name=MU6 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 350 0 1 {name=l93 sig_type=std_logic lab=U6}
C {lab_pin.sym} 2120 290 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 320 0 0 {name=l95 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2120 320 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {MU6: unit of bit 2, 18 um2 for matching} 2210 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 480 0 0 {name=MSA6 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 450 0 1 {name=l97 sig_type=std_logic lab=IOUTA}
C {lab_pin.sym} 2120 510 0 1 {name=l98 sig_type=std_logic lab=U6}
C {lab_pin.sym} 2080 480 0 0 {name=l99 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2120 480 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {MSA6: to A when the bit is high} 2210 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 640 0 0 {name=MSB6 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 610 0 1 {name=l101 sig_type=std_logic lab=IOUTB}
C {lab_pin.sym} 2120 670 0 1 {name=l102 sig_type=std_logic lab=U6}
C {lab_pin.sym} 2080 640 0 0 {name=l103 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 2120 640 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {MSB6: to B when the bit is low} 2210 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 320 0 0 {name=MU7 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 350 0 1 {name=l105 sig_type=std_logic lab=U7}
C {lab_pin.sym} 2540 290 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2500 320 0 0 {name=l107 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2540 320 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {MU7: unit of bit 2, 18 um2 for matching} 2630 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 480 0 0 {name=MSA7 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 450 0 1 {name=l109 sig_type=std_logic lab=IOUTA}
C {lab_pin.sym} 2540 510 0 1 {name=l110 sig_type=std_logic lab=U7}
C {lab_pin.sym} 2500 480 0 0 {name=l111 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2540 480 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {MSA7: to A when the bit is high} 2630 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 640 0 0 {name=MSB7 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 610 0 1 {name=l113 sig_type=std_logic lab=IOUTB}
C {lab_pin.sym} 2540 670 0 1 {name=l114 sig_type=std_logic lab=U7}
C {lab_pin.sym} 2500 640 0 0 {name=l115 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 2540 640 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {MSB7: to B when the bit is low} 2630 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2940 320 0 0 {name=MU8 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2960 350 0 1 {name=l117 sig_type=std_logic lab=U8}
C {lab_pin.sym} 2960 290 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2920 320 0 0 {name=l119 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2960 320 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {MU8: unit of bit 3, 18 um2 for matching} 3050 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2940 480 0 0 {name=MSA8 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2960 450 0 1 {name=l121 sig_type=std_logic lab=IOUTA}
C {lab_pin.sym} 2960 510 0 1 {name=l122 sig_type=std_logic lab=U8}
C {lab_pin.sym} 2920 480 0 0 {name=l123 sig_type=std_logic lab=T3}
C {lab_pin.sym} 2960 480 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {MSA8: to A when the bit is high} 3050 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2940 640 0 0 {name=MSB8 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2960 610 0 1 {name=l125 sig_type=std_logic lab=IOUTB}
C {lab_pin.sym} 2960 670 0 1 {name=l126 sig_type=std_logic lab=U8}
C {lab_pin.sym} 2920 640 0 0 {name=l127 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 2960 640 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {MSB8: to B when the bit is low} 3050 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 320 0 0 {name=MU9 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3380 350 0 1 {name=l129 sig_type=std_logic lab=U9}
C {lab_pin.sym} 3380 290 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3340 320 0 0 {name=l131 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 3380 320 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {MU9: unit of bit 3, 18 um2 for matching} 3470 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3360 480 0 0 {name=MSA9 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3380 450 0 1 {name=l133 sig_type=std_logic lab=IOUTA}
C {lab_pin.sym} 3380 510 0 1 {name=l134 sig_type=std_logic lab=U9}
C {lab_pin.sym} 3340 480 0 0 {name=l135 sig_type=std_logic lab=T3}
C {lab_pin.sym} 3380 480 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {MSA9: to A when the bit is high} 3470 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3360 640 0 0 {name=MSB9 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3380 610 0 1 {name=l137 sig_type=std_logic lab=IOUTB}
C {lab_pin.sym} 3380 670 0 1 {name=l138 sig_type=std_logic lab=U9}
C {lab_pin.sym} 3340 640 0 0 {name=l139 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 3380 640 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {MSB9: to B when the bit is low} 3470 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3780 320 0 0 {name=MU10 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3800 350 0 1 {name=l141 sig_type=std_logic lab=U10}
C {lab_pin.sym} 3800 290 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3760 320 0 0 {name=l143 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 3800 320 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {MU10: unit of bit 3, 18 um2 for matching} 3890 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3780 480 0 0 {name=MSA10 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3800 450 0 1 {name=l145 sig_type=std_logic lab=IOUTA}
C {lab_pin.sym} 3800 510 0 1 {name=l146 sig_type=std_logic lab=U10}
C {lab_pin.sym} 3760 480 0 0 {name=l147 sig_type=std_logic lab=T3}
C {lab_pin.sym} 3800 480 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {MSA10: to A when the bit is high} 3890 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3780 640 0 0 {name=MSB10 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3800 610 0 1 {name=l149 sig_type=std_logic lab=IOUTB}
C {lab_pin.sym} 3800 670 0 1 {name=l150 sig_type=std_logic lab=U10}
C {lab_pin.sym} 3760 640 0 0 {name=l151 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 3800 640 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {MSB10: to B when the bit is low} 3890 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 320 0 0 {name=MU11 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 350 0 1 {name=l153 sig_type=std_logic lab=U11}
C {lab_pin.sym} 4220 290 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4180 320 0 0 {name=l155 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 4220 320 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {MU11: unit of bit 3, 18 um2 for matching} 4310 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 480 0 0 {name=MSA11 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 450 0 1 {name=l157 sig_type=std_logic lab=IOUTA}
C {lab_pin.sym} 4220 510 0 1 {name=l158 sig_type=std_logic lab=U11}
C {lab_pin.sym} 4180 480 0 0 {name=l159 sig_type=std_logic lab=T3}
C {lab_pin.sym} 4220 480 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {MSA11: to A when the bit is high} 4310 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 640 0 0 {name=MSB11 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 610 0 1 {name=l161 sig_type=std_logic lab=IOUTB}
C {lab_pin.sym} 4220 670 0 1 {name=l162 sig_type=std_logic lab=U11}
C {lab_pin.sym} 4180 640 0 0 {name=l163 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 4220 640 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {MSB11: to B when the bit is low} 4310 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4620 320 0 0 {name=MU12 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4640 350 0 1 {name=l165 sig_type=std_logic lab=U12}
C {lab_pin.sym} 4640 290 0 1 {name=l166 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4600 320 0 0 {name=l167 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 4640 320 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {MU12: unit of bit 3, 18 um2 for matching} 4730 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4620 480 0 0 {name=MSA12 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4640 450 0 1 {name=l169 sig_type=std_logic lab=IOUTA}
C {lab_pin.sym} 4640 510 0 1 {name=l170 sig_type=std_logic lab=U12}
C {lab_pin.sym} 4600 480 0 0 {name=l171 sig_type=std_logic lab=T3}
C {lab_pin.sym} 4640 480 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {MSA12: to A when the bit is high} 4730 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4620 640 0 0 {name=MSB12 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4640 610 0 1 {name=l173 sig_type=std_logic lab=IOUTB}
C {lab_pin.sym} 4640 670 0 1 {name=l174 sig_type=std_logic lab=U12}
C {lab_pin.sym} 4600 640 0 0 {name=l175 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 4640 640 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {MSB12: to B when the bit is low} 4730 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5040 320 0 0 {name=MU13 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5060 350 0 1 {name=l177 sig_type=std_logic lab=U13}
C {lab_pin.sym} 5060 290 0 1 {name=l178 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5020 320 0 0 {name=l179 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 5060 320 0 1 {name=l180 sig_type=std_logic lab=VDD}
T {MU13: unit of bit 3, 18 um2 for matching} 5150 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5040 480 0 0 {name=MSA13 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5060 450 0 1 {name=l181 sig_type=std_logic lab=IOUTA}
C {lab_pin.sym} 5060 510 0 1 {name=l182 sig_type=std_logic lab=U13}
C {lab_pin.sym} 5020 480 0 0 {name=l183 sig_type=std_logic lab=T3}
C {lab_pin.sym} 5060 480 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {MSA13: to A when the bit is high} 5150 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5040 640 0 0 {name=MSB13 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5060 610 0 1 {name=l185 sig_type=std_logic lab=IOUTB}
C {lab_pin.sym} 5060 670 0 1 {name=l186 sig_type=std_logic lab=U13}
C {lab_pin.sym} 5020 640 0 0 {name=l187 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 5060 640 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {MSB13: to B when the bit is low} 5150 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5460 320 0 0 {name=MU14 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5480 350 0 1 {name=l189 sig_type=std_logic lab=U14}
C {lab_pin.sym} 5480 290 0 1 {name=l190 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5440 320 0 0 {name=l191 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 5480 320 0 1 {name=l192 sig_type=std_logic lab=VDD}
T {MU14: unit of bit 3, 18 um2 for matching} 5570 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5460 480 0 0 {name=MSA14 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5480 450 0 1 {name=l193 sig_type=std_logic lab=IOUTA}
C {lab_pin.sym} 5480 510 0 1 {name=l194 sig_type=std_logic lab=U14}
C {lab_pin.sym} 5440 480 0 0 {name=l195 sig_type=std_logic lab=T3}
C {lab_pin.sym} 5480 480 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {MSA14: to A when the bit is high} 5570 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5460 640 0 0 {name=MSB14 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5480 610 0 1 {name=l197 sig_type=std_logic lab=IOUTB}
C {lab_pin.sym} 5480 670 0 1 {name=l198 sig_type=std_logic lab=U14}
C {lab_pin.sym} 5440 640 0 0 {name=l199 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 5480 640 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {MSB14: to B when the bit is low} 5570 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5880 320 0 0 {name=MU15 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5900 350 0 1 {name=l201 sig_type=std_logic lab=U15}
C {lab_pin.sym} 5900 290 0 1 {name=l202 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5860 320 0 0 {name=l203 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 5900 320 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {MU15: unit of bit 3, 18 um2 for matching} 5990 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5880 480 0 0 {name=MSA15 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5900 450 0 1 {name=l205 sig_type=std_logic lab=IOUTA}
C {lab_pin.sym} 5900 510 0 1 {name=l206 sig_type=std_logic lab=U15}
C {lab_pin.sym} 5860 480 0 0 {name=l207 sig_type=std_logic lab=T3}
C {lab_pin.sym} 5900 480 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {MSA15: to A when the bit is high} 5990 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5880 640 0 0 {name=MSB15 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5900 610 0 1 {name=l209 sig_type=std_logic lab=IOUTB}
C {lab_pin.sym} 5900 670 0 1 {name=l210 sig_type=std_logic lab=U15}
C {lab_pin.sym} 5860 640 0 0 {name=l211 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 5900 640 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {MSB15: to B when the bit is low} 5990 630 0 0 0.15 0.15 {}
