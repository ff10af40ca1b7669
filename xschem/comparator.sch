v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-gate comparator with re-arm latch} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -1000 -100 0 0 {name=p1 lab=INP}
C {ipin.sym} -1000 -70 0 0 {name=p2 lab=INN}
C {iopin.sym} -1000 -40 0 0 {name=p3 lab=VDD}
C {iopin.sym} -1000 -10 0 0 {name=p4 lab=VSS}
C {opin.sym} -1000 20 0 0 {name=p5 lab=IBIAS}
C {iopin.sym} -1000 50 0 0 {name=p6 lab=ITRIMA}
C {iopin.sym} -1000 80 0 0 {name=p7 lab=ITRIMB}
C {opin.sym} -1000 110 0 0 {name=p8 lab=OUT}
T {Current reference} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {MP1: same as MPA, so the branch current equals the reference} 110 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 0 0 0 {name=MP2 L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l5 sig_type=std_logic lab=NB}
C {lab_pin.sym} 440 -30 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 0 0 0 {name=l7 sig_type=std_logic lab=PB}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {MP2: copy of MP1} 530 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 0 0 0 {name=MP3 L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l9 sig_type=std_logic lab=VC}
C {lab_pin.sym} 860 -30 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l11 sig_type=std_logic lab=PB}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {MP3: feeds the cascode bias diode} 950 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 160 0 0 {name=MN1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 130 0 1 {name=l13 sig_type=std_logic lab=NB}
C {lab_pin.sym} 440 190 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 160 0 0 {name=l15 sig_type=std_logic lab=NB}
C {lab_pin.sym} 440 160 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {MN1: weak inversion, unit of the 1:8 pair} 530 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MN2 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l17 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 190 0 1 {name=l18 sig_type=std_logic lab=SR}
C {lab_pin.sym} -20 160 0 0 {name=l19 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 160 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {MN2: 8x MN1: UT ln 8 across MR} 110 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -420 0 0 0 {name=MR1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 -30 0 1 {name=l21 sig_type=std_logic lab=SR}
C {lab_pin.sym} -400 30 0 1 {name=l22 sig_type=std_logic lab=SR1}
C {lab_pin.sym} -440 0 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {MR1: triode resistor, gate at VDD, six in series for about 1.6 MOhm} -310 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -420 160 0 0 {name=MR2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 130 0 1 {name=l25 sig_type=std_logic lab=SR1}
C {lab_pin.sym} -400 190 0 1 {name=l26 sig_type=std_logic lab=SR2}
C {lab_pin.sym} -440 160 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 160 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -420 320 0 0 {name=MR3 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 290 0 1 {name=l29 sig_type=std_logic lab=SR2}
C {lab_pin.sym} -400 350 0 1 {name=l30 sig_type=std_logic lab=SR3}
C {lab_pin.sym} -440 320 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 320 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -420 480 0 0 {name=MR4 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 450 0 1 {name=l33 sig_type=std_logic lab=SR3}
C {lab_pin.sym} -400 510 0 1 {name=l34 sig_type=std_logic lab=SR4}
C {lab_pin.sym} -440 480 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 480 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -420 640 0 0 {name=MR5 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 610 0 1 {name=l37 sig_type=std_logic lab=SR4}
C {lab_pin.sym} -400 670 0 1 {name=l38 sig_type=std_logic lab=SR5}
C {lab_pin.sym} -440 640 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 640 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -420 800 0 0 {name=MR6 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 770 0 1 {name=l41 sig_type=std_logic lab=SR5}
C {lab_pin.sym} -400 830 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -440 800 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 800 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 160 0 0 {name=MNC L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 130 0 1 {name=l45 sig_type=std_logic lab=VC}
C {lab_pin.sym} 860 190 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 160 0 0 {name=l47 sig_type=std_logic lab=VC}
C {lab_pin.sym} 860 160 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {MNC: narrow, long: VC about 0.68 V for the cascodes} 950 150 0 0 0.15 0.15 {}
T {Start-up} 1260 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 0 0 0 {name=MPS L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 30 0 1 {name=l49 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1280 -30 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 0 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 0 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {MPS: off-state leakage only, pulls SU up while NB is dead; 1 um wide so SU reaches 0.4 V at ss, 0 C and 0.9 V} 1370 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 160 0 0 {name=MNS3 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 130 0 1 {name=l53 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1280 190 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 160 0 0 {name=l55 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1280 160 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {MNS3: holds SU low once NB carries current} 1370 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 0 0 0 {name=MNS1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l57 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1700 30 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 0 0 0 {name=l59 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1700 0 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {MNS1: pulls PB down to start the loop; lvt, so 0.4 V on SU starts it within 0.1 ms at ss, 0 C and 0.9 V} 1790 -10 0 0 0.15 0.15 {}
T {Trim unit bias} 2100 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 160 0 0 {name=MNU L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 130 0 1 {name=l61 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2120 190 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 160 0 0 {name=l63 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2120 160 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {MNU: feeds the nine MPU diodes that set the trim unit} 2210 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4620 0 0 0 {name=MPU1 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4640 30 0 1 {name=l65 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 4640 -30 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4600 0 0 0 {name=l67 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 4640 0 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {MPU1: same as a DAC unit} 4730 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5040 0 0 0 {name=MPU2 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5060 30 0 1 {name=l69 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 5060 -30 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5020 0 0 0 {name=l71 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 5060 0 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {MPU2: same as a DAC unit} 5150 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5460 0 0 0 {name=MPU3 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5480 30 0 1 {name=l73 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 5480 -30 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5440 0 0 0 {name=l75 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 5480 0 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {MPU3: same as a DAC unit} 5570 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5880 0 0 0 {name=MPU4 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5900 30 0 1 {name=l77 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 5900 -30 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5860 0 0 0 {name=l79 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 5900 0 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {MPU4: same as a DAC unit} 5990 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6300 0 0 0 {name=MPU5 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6320 30 0 1 {name=l81 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 6320 -30 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6280 0 0 0 {name=l83 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 6320 0 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {MPU5: same as a DAC unit} 6410 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6720 0 0 0 {name=MPU6 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6740 30 0 1 {name=l85 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 6740 -30 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6700 0 0 0 {name=l87 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 6740 0 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {MPU6: same as a DAC unit} 6830 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7140 0 0 0 {name=MPU7 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7160 30 0 1 {name=l89 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 7160 -30 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7120 0 0 0 {name=l91 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 7160 0 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {MPU7: same as a DAC unit} 7250 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7560 0 0 0 {name=MPU8 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7580 30 0 1 {name=l93 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 7580 -30 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7540 0 0 0 {name=l95 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 7580 0 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {MPU8: same as a DAC unit} 7670 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7980 0 0 0 {name=MPU9 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 8000 30 0 1 {name=l97 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 8000 -30 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7960 0 0 0 {name=l99 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 8000 0 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {MPU9: same as a DAC unit} 8090 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4620 160 0 0 {name=MPK L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4640 190 0 1 {name=l101 sig_type=std_logic lab=ITRIMB}
C {lab_pin.sym} 4640 130 0 1 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4600 160 0 0 {name=l103 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 4640 160 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {MPK: one-unit skew into B, nulled at code 8} 4730 150 0 0 0.15 0.15 {}
T {Common-gate input stage} 0 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 640 0 0 {name=MPA L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l105 sig_type=std_logic lab=ITRIMA}
C {lab_pin.sym} 20 610 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 640 0 0 {name=l107 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 640 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {MPA: 80 um2 at 50 nA: pair mismatch about 0.5 mV of trip point} 110 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 640 0 0 {name=MPB L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 670 0 1 {name=l109 sig_type=std_logic lab=ITRIMB}
C {lab_pin.sym} 440 610 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 640 0 0 {name=l111 sig_type=std_logic lab=PB}
C {lab_pin.sym} 440 640 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {MPB: matches MPA} 530 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 640 0 0 {name=MP7 L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 670 0 1 {name=l113 sig_type=std_logic lab=X}
C {lab_pin.sym} 860 610 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 640 0 0 {name=l115 sig_type=std_logic lab=X}
C {lab_pin.sym} 860 640 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {MP7: 80 um2 at 50 nA: matching, and gain from the length} 950 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 640 0 0 {name=MP8 L=20 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 670 0 1 {name=l117 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1280 610 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 640 0 0 {name=l119 sig_type=std_logic lab=X}
C {lab_pin.sym} 1280 640 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {MP8: matches MP7} 1370 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN3 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l121 sig_type=std_logic lab=ITRIMA}
C {lab_pin.sym} 20 830 0 1 {name=l122 sig_type=std_logic lab=INN}
C {lab_pin.sym} -20 800 0 0 {name=l123 sig_type=std_logic lab=ITRIMA}
C {lab_pin.sym} 20 800 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {MN3: 32 um2, IC about 0.05: weak inversion, about 0.5 mV per pair} 110 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 800 0 0 {name=MN4 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 770 0 1 {name=l125 sig_type=std_logic lab=ITRIMB}
C {lab_pin.sym} 440 830 0 1 {name=l126 sig_type=std_logic lab=INN}
C {lab_pin.sym} 400 800 0 0 {name=l127 sig_type=std_logic lab=ITRIMB}
C {lab_pin.sym} 440 800 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {MN4: matches MN3} 530 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 960 0 0 {name=MN5 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 930 0 1 {name=l129 sig_type=std_logic lab=N5}
C {lab_pin.sym} 860 990 0 1 {name=l130 sig_type=std_logic lab=INP}
C {lab_pin.sym} 820 960 0 0 {name=l131 sig_type=std_logic lab=ITRIMA}
C {lab_pin.sym} 860 960 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {MN5: source senses the drain, matches MN3} 950 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 960 0 0 {name=MN6 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 930 0 1 {name=l133 sig_type=std_logic lab=N6}
C {lab_pin.sym} 1280 990 0 1 {name=l134 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1240 960 0 0 {name=l135 sig_type=std_logic lab=ITRIMB}
C {lab_pin.sym} 1280 960 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {MN6: source at the switch source, matches MN4} 1370 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 800 0 0 {name=MN5C L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 770 0 1 {name=l137 sig_type=std_logic lab=X}
C {lab_pin.sym} 860 830 0 1 {name=l138 sig_type=std_logic lab=N5}
C {lab_pin.sym} 820 800 0 0 {name=l139 sig_type=std_logic lab=VC}
C {lab_pin.sym} 860 800 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {MN5C: cascode, same drain voltage on MN5 and MN6} 950 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 800 0 0 {name=MN6C L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 770 0 1 {name=l141 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1280 830 0 1 {name=l142 sig_type=std_logic lab=N6}
C {lab_pin.sym} 1240 800 0 0 {name=l143 sig_type=std_logic lab=VC}
C {lab_pin.sym} 1280 800 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {MN6C: cascode, output resistance for gain} 1370 790 0 0 0.15 0.15 {}
T {Output stage and re-arm latch} 2100 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 640 0 0 {name=MP9S L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 670 0 1 {name=l145 sig_type=std_logic lab=YP}
C {lab_pin.sym} 1700 610 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 640 0 0 {name=l147 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1700 640 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {MP9S: starves MP9 to a few nA: Y can rest mid-rail} 1790 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 640 0 0 {name=MP9 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 670 0 1 {name=l149 sig_type=std_logic lab=YB}
C {lab_pin.sym} 2120 610 0 1 {name=l150 sig_type=std_logic lab=YP}
C {lab_pin.sym} 2080 640 0 0 {name=l151 sig_type=std_logic lab=Y}
C {lab_pin.sym} 2120 640 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {MP9: small, Y is slow} 2210 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=MN7 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l153 sig_type=std_logic lab=YB}
C {lab_pin.sym} 2120 830 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 800 0 0 {name=l155 sig_type=std_logic lab=Y}
C {lab_pin.sym} 2120 800 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {MN7: threshold about 0.45 V, where it sinks the MP9S current} 2210 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 480 0 0 {name=MP15 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 510 0 1 {name=l157 sig_type=std_logic lab=NG2}
C {lab_pin.sym} 2540 450 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2500 480 0 0 {name=l159 sig_type=std_logic lab=SU}
C {lab_pin.sym} 2540 480 0 1 {name=l160 sig_type=std_logic lab=VDD}
T {MP15: blocks OUT while the bias starts, L = 1 um against lvt leakage at ff} 2630 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 640 0 0 {name=MP12 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 670 0 1 {name=l161 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2540 610 0 1 {name=l162 sig_type=std_logic lab=NG}
C {lab_pin.sym} 2500 640 0 0 {name=l163 sig_type=std_logic lab=DIS}
C {lab_pin.sym} 2540 640 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {MP12: blocks OUT while disarmed, next to OUT so that a step on YB cannot reach it} 2630 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2940 640 0 0 {name=MN15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2960 610 0 1 {name=l165 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2960 670 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2920 640 0 0 {name=l167 sig_type=std_logic lab=SU}
C {lab_pin.sym} 2960 640 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {MN15: holds OUT low while the bias starts} 3050 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 800 0 0 {name=MP10 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 830 0 1 {name=l169 sig_type=std_logic lab=NG}
C {lab_pin.sym} 2540 770 0 1 {name=l170 sig_type=std_logic lab=NG2}
C {lab_pin.sym} 2500 800 0 0 {name=l171 sig_type=std_logic lab=YB}
C {lab_pin.sym} 2540 800 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {MP10: drives the switch gate through MP12} 2630 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 800 0 0 {name=MN8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 770 0 1 {name=l173 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2960 830 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2920 800 0 0 {name=l175 sig_type=std_logic lab=YB}
C {lab_pin.sym} 2960 800 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {MN8: drives the switch gate} 3050 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 800 0 0 {name=MN12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 770 0 1 {name=l177 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 3380 830 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3340 800 0 0 {name=l179 sig_type=std_logic lab=DIS}
C {lab_pin.sym} 3380 800 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {MN12: holds OUT low while disarmed} 3470 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 960 0 0 {name=MP13 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 990 0 1 {name=l181 sig_type=std_logic lab=ND}
C {lab_pin.sym} 2540 930 0 1 {name=l182 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2500 960 0 0 {name=l183 sig_type=std_logic lab=TM}
C {lab_pin.sym} 2540 960 0 1 {name=l184 sig_type=std_logic lab=VDD}
T {MP13: long: TM can rest mid-rail} 2630 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 1120 0 0 {name=MP14 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 1150 0 1 {name=l185 sig_type=std_logic lab=DIS}
C {lab_pin.sym} 2540 1090 0 1 {name=l186 sig_type=std_logic lab=ND}
C {lab_pin.sym} 2500 1120 0 0 {name=l187 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2540 1120 0 1 {name=l188 sig_type=std_logic lab=VDD}
T {MP14: NOR of TM and OUT} 2630 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 1120 0 0 {name=MN13 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 1090 0 1 {name=l189 sig_type=std_logic lab=DIS}
C {lab_pin.sym} 2960 1150 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2920 1120 0 0 {name=l191 sig_type=std_logic lab=TM}
C {lab_pin.sym} 2960 1120 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {MN13: long: TM can rest mid-rail} 3050 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 1120 0 0 {name=MN14 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 1090 0 1 {name=l193 sig_type=std_logic lab=DIS}
C {lab_pin.sym} 3380 1150 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3340 1120 0 0 {name=l195 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 3380 1120 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {MN14: NOR of TM and OUT} 3470 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3780 640 0 0 {name=MPR L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3800 670 0 1 {name=l197 sig_type=std_logic lab=TR}
C {lab_pin.sym} 3800 610 0 1 {name=l198 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3760 640 0 0 {name=l199 sig_type=std_logic lab=DL}
C {lab_pin.sym} 3800 640 0 1 {name=l200 sig_type=std_logic lab=VDD}
T {MPR: re-arm while the drain is high; regular Vt, because lvt leakage charged TM through a long dip of the drain at ff} 3890 630 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3780 800 0 0 {name=MNT2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3800 770 0 1 {name=l201 sig_type=std_logic lab=TM}
C {lab_pin.sym} 3800 830 0 1 {name=l202 sig_type=std_logic lab=NT}
C {lab_pin.sym} 3760 800 0 0 {name=l203 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 3800 800 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {MNT2: timer runs only while OUT is high} 3890 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3780 960 0 0 {name=MNT1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3800 930 0 1 {name=l205 sig_type=std_logic lab=NT}
C {lab_pin.sym} 3800 990 0 1 {name=l206 sig_type=std_logic lab=NT2}
C {lab_pin.sym} 3760 960 0 0 {name=l207 sig_type=std_logic lab=NB}
C {lab_pin.sym} 3800 960 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {MNT1: with MNT3, about 4 nA timer sink} 3890 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3780 1120 0 0 {name=MNT3 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3800 1090 0 1 {name=l209 sig_type=std_logic lab=NT2}
C {lab_pin.sym} 3800 1150 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3760 1120 0 0 {name=l211 sig_type=std_logic lab=NB}
C {lab_pin.sym} 3800 1120 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {MNT3: second half of the timer sink} 3890 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 800 0 0 {name=CT model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 770 0 1 {name=l213 sig_type=std_logic lab=TM}
C {lab_pin.sym} 4200 830 0 1 {name=l214 sig_type=std_logic lab=VSS}
T {CT: about 100 us with MNT1} 4310 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 960 0 0 {name=MPDS L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 990 0 1 {name=l215 sig_type=std_logic lab=DP}
C {lab_pin.sym} 4220 930 0 1 {name=l216 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4180 960 0 0 {name=l217 sig_type=std_logic lab=PB}
C {lab_pin.sym} 4220 960 0 1 {name=l218 sig_type=std_logic lab=VDD}
T {MPDS: starves the drain detector: the drain ramps slowly} 4310 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 1120 0 0 {name=MPD L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 1150 0 1 {name=l219 sig_type=std_logic lab=DL}
C {lab_pin.sym} 4220 1090 0 1 {name=l220 sig_type=std_logic lab=DP}
C {lab_pin.sym} 4180 1120 0 0 {name=l221 sig_type=std_logic lab=INP}
C {lab_pin.sym} 4220 1120 0 1 {name=l222 sig_type=std_logic lab=VDD}
T {MPD: drain-high detector} 4310 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 1280 0 0 {name=MND L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 1250 0 1 {name=l223 sig_type=std_logic lab=DL}
C {lab_pin.sym} 4220 1310 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4180 1280 0 0 {name=l225 sig_type=std_logic lab=INP}
C {lab_pin.sym} 4220 1280 0 1 {name=l226 sig_type=std_logic lab=VSS}
T {MND: re-arms above about 0.45 V, where it sinks the MPDS current} 4310 1270 0 0 0.15 0.15 {}
T {Re-arm gate and design skew} 0 1480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MPRY L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l300 sig_type=std_logic lab=TM}
C {lab_pin.sym} 20 1570 0 1 {name=l301 sig_type=std_logic lab=TR}
C {lab_pin.sym} -20 1600 0 0 {name=l302 sig_type=std_logic lab=YC}
C {lab_pin.sym} 20 1600 0 1 {name=l303 sig_type=std_logic lab=VDD}
T {MPRY: re-arm only while the comparator reads off; regular Vt against leakage into TM} 110 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1600 0 0 {name=MPYC L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1630 0 1 {name=l304 sig_type=std_logic lab=YC}
C {lab_pin.sym} 440 1570 0 1 {name=l305 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1600 0 0 {name=l306 sig_type=std_logic lab=YB}
C {lab_pin.sym} 440 1600 0 1 {name=l307 sig_type=std_logic lab=VDD}
T {MPYC: long against lvt leakage} 530 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1760 0 0 {name=MNYC L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1790 0 1 {name=l308 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1730 0 1 {name=l309 sig_type=std_logic lab=YC}
C {lab_pin.sym} 400 1760 0 0 {name=l310 sig_type=std_logic lab=YB}
C {lab_pin.sym} 440 1760 0 1 {name=l311 sig_type=std_logic lab=VSS}
T {MNYC: YC low while YB is high} 530 1750 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1600 0 0 {name=MPK2 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1630 0 1 {name=l312 sig_type=std_logic lab=ITRIMB}
C {lab_pin.sym} 860 1570 0 1 {name=l313 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1600 0 0 {name=l314 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 860 1600 0 1 {name=l315 sig_type=std_logic lab=VDD}
T {MPK2: design skew, same as a DAC unit} 950 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1600 0 0 {name=MPK3 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1630 0 1 {name=l316 sig_type=std_logic lab=ITRIMB}
C {lab_pin.sym} 1280 1570 0 1 {name=l317 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 1600 0 0 {name=l318 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1280 1600 0 1 {name=l319 sig_type=std_logic lab=VDD}
T {MPK3: design skew, same as a DAC unit} 1370 1590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 1600 0 0 {name=MPK4 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 1630 0 1 {name=l320 sig_type=std_logic lab=ITRIMB}
C {lab_pin.sym} 1700 1570 0 1 {name=l321 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 1600 0 0 {name=l322 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1700 1600 0 1 {name=l323 sig_type=std_logic lab=VDD}
T {MPK4: design skew, same as a DAC unit} 1790 1590 0 0 0.15 0.15 {}
