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
T {Unit sources, drains joined for each bit} 0 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 320 0 0 {name=MU1 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l300 sig_type=std_logic lab=UB0}
C {lab_pin.sym} 20 290 0 1 {name=l301 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 320 0 0 {name=l302 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 320 0 1 {name=l303 sig_type=std_logic lab=VDD}
T {MU1: unit of bit 0, 18 um2 for matching} 110 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 320 0 0 {name=MU2 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 350 0 1 {name=l304 sig_type=std_logic lab=UB1}
C {lab_pin.sym} 440 290 0 1 {name=l305 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 320 0 0 {name=l306 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 440 320 0 1 {name=l307 sig_type=std_logic lab=VDD}
T {MU2: unit of bit 1, 18 um2 for matching} 530 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 320 0 0 {name=MU3 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 350 0 1 {name=l308 sig_type=std_logic lab=UB1}
C {lab_pin.sym} 860 290 0 1 {name=l309 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 320 0 0 {name=l310 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 860 320 0 1 {name=l311 sig_type=std_logic lab=VDD}
T {MU3: unit of bit 1, 18 um2 for matching} 950 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 320 0 0 {name=MU4 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 350 0 1 {name=l312 sig_type=std_logic lab=UB2}
C {lab_pin.sym} 1280 290 0 1 {name=l313 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 320 0 0 {name=l314 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1280 320 0 1 {name=l315 sig_type=std_logic lab=VDD}
T {MU4: unit of bit 2, 18 um2 for matching} 1370 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 320 0 0 {name=MU5 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 350 0 1 {name=l316 sig_type=std_logic lab=UB2}
C {lab_pin.sym} 1700 290 0 1 {name=l317 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 320 0 0 {name=l318 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1700 320 0 1 {name=l319 sig_type=std_logic lab=VDD}
T {MU5: unit of bit 2, 18 um2 for matching} 1790 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 320 0 0 {name=MU6 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 350 0 1 {name=l320 sig_type=std_logic lab=UB2}
C {lab_pin.sym} 2120 290 0 1 {name=l321 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 320 0 0 {name=l322 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2120 320 0 1 {name=l323 sig_type=std_logic lab=VDD}
T {MU6: unit of bit 2, 18 um2 for matching} 2210 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 320 0 0 {name=MU7 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 350 0 1 {name=l324 sig_type=std_logic lab=UB2}
C {lab_pin.sym} 2540 290 0 1 {name=l325 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2500 320 0 0 {name=l326 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2540 320 0 1 {name=l327 sig_type=std_logic lab=VDD}
T {MU7: unit of bit 2, 18 um2 for matching} 2630 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2940 320 0 0 {name=MU8 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2960 350 0 1 {name=l328 sig_type=std_logic lab=UB3}
C {lab_pin.sym} 2960 290 0 1 {name=l329 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2920 320 0 0 {name=l330 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2960 320 0 1 {name=l331 sig_type=std_logic lab=VDD}
T {MU8: unit of bit 3, 18 um2 for matching} 3050 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 320 0 0 {name=MU9 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3380 350 0 1 {name=l332 sig_type=std_logic lab=UB3}
C {lab_pin.sym} 3380 290 0 1 {name=l333 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3340 320 0 0 {name=l334 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 3380 320 0 1 {name=l335 sig_type=std_logic lab=VDD}
T {MU9: unit of bit 3, 18 um2 for matching} 3470 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3780 320 0 0 {name=MU10 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3800 350 0 1 {name=l336 sig_type=std_logic lab=UB3}
C {lab_pin.sym} 3800 290 0 1 {name=l337 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3760 320 0 0 {name=l338 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 3800 320 0 1 {name=l339 sig_type=std_logic lab=VDD}
T {MU10: unit of bit 3, 18 um2 for matching} 3890 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 320 0 0 {name=MU11 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4220 350 0 1 {name=l340 sig_type=std_logic lab=UB3}
C {lab_pin.sym} 4220 290 0 1 {name=l341 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4180 320 0 0 {name=l342 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 4220 320 0 1 {name=l343 sig_type=std_logic lab=VDD}
T {MU11: unit of bit 3, 18 um2 for matching} 4310 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4620 320 0 0 {name=MU12 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4640 350 0 1 {name=l344 sig_type=std_logic lab=UB3}
C {lab_pin.sym} 4640 290 0 1 {name=l345 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4600 320 0 0 {name=l346 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 4640 320 0 1 {name=l347 sig_type=std_logic lab=VDD}
T {MU12: unit of bit 3, 18 um2 for matching} 4730 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5040 320 0 0 {name=MU13 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5060 350 0 1 {name=l348 sig_type=std_logic lab=UB3}
C {lab_pin.sym} 5060 290 0 1 {name=l349 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5020 320 0 0 {name=l350 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 5060 320 0 1 {name=l351 sig_type=std_logic lab=VDD}
T {MU13: unit of bit 3, 18 um2 for matching} 5150 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5460 320 0 0 {name=MU14 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5480 350 0 1 {name=l352 sig_type=std_logic lab=UB3}
C {lab_pin.sym} 5480 290 0 1 {name=l353 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5440 320 0 0 {name=l354 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 5480 320 0 1 {name=l355 sig_type=std_logic lab=VDD}
T {MU14: unit of bit 3, 18 um2 for matching} 5570 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5880 320 0 0 {name=MU15 L=20 W=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5900 350 0 1 {name=l356 sig_type=std_logic lab=UB3}
C {lab_pin.sym} 5900 290 0 1 {name=l357 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5860 320 0 0 {name=l358 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 5900 320 0 1 {name=l359 sig_type=std_logic lab=VDD}
T {MU15: unit of bit 3, 18 um2 for matching} 5990 310 0 0 0.15 0.15 {}
T {Bit switches, scaled with the bit weight} 0 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 560 0 0 {name=MSA0 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 590 0 1 {name=l360 sig_type=std_logic lab=UB0}
C {lab_pin.sym} 20 530 0 1 {name=l361 sig_type=std_logic lab=IOUTA}
C {lab_pin.sym} -20 560 0 0 {name=l362 sig_type=std_logic lab=T0}
C {lab_pin.sym} 20 560 0 1 {name=l363 sig_type=std_logic lab=VSS}
T {MSA0: to A when the bit is high, 1 unit(s) wide} 110 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 560 0 0 {name=MSB0 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 590 0 1 {name=l364 sig_type=std_logic lab=UB0}
C {lab_pin.sym} 440 530 0 1 {name=l365 sig_type=std_logic lab=IOUTB}
C {lab_pin.sym} 400 560 0 0 {name=l366 sig_type=std_logic lab=TB0}
C {lab_pin.sym} 440 560 0 1 {name=l367 sig_type=std_logic lab=VSS}
T {MSB0: to B when the bit is low} 530 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 560 0 0 {name=MSA1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 590 0 1 {name=l368 sig_type=std_logic lab=UB1}
C {lab_pin.sym} 860 530 0 1 {name=l369 sig_type=std_logic lab=IOUTA}
C {lab_pin.sym} 820 560 0 0 {name=l370 sig_type=std_logic lab=T1}
C {lab_pin.sym} 860 560 0 1 {name=l371 sig_type=std_logic lab=VSS}
T {MSA1: to A when the bit is high, 2 unit(s) wide} 950 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 560 0 0 {name=MSB1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 590 0 1 {name=l372 sig_type=std_logic lab=UB1}
C {lab_pin.sym} 1280 530 0 1 {name=l373 sig_type=std_logic lab=IOUTB}
C {lab_pin.sym} 1240 560 0 0 {name=l374 sig_type=std_logic lab=TB1}
C {lab_pin.sym} 1280 560 0 1 {name=l375 sig_type=std_logic lab=VSS}
T {MSB1: to B when the bit is low} 1370 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 560 0 0 {name=MSA2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 590 0 1 {name=l376 sig_type=std_logic lab=UB2}
C {lab_pin.sym} 1700 530 0 1 {name=l377 sig_type=std_logic lab=IOUTA}
C {lab_pin.sym} 1660 560 0 0 {name=l378 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1700 560 0 1 {name=l379 sig_type=std_logic lab=VSS}
T {MSA2: to A when the bit is high, 4 unit(s) wide} 1790 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 560 0 0 {name=MSB2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 590 0 1 {name=l380 sig_type=std_logic lab=UB2}
C {lab_pin.sym} 2120 530 0 1 {name=l381 sig_type=std_logic lab=IOUTB}
C {lab_pin.sym} 2080 560 0 0 {name=l382 sig_type=std_logic lab=TB2}
C {lab_pin.sym} 2120 560 0 1 {name=l383 sig_type=std_logic lab=VSS}
T {MSB2: to B when the bit is low} 2210 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 560 0 0 {name=MSA3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 590 0 1 {name=l384 sig_type=std_logic lab=UB3}
C {lab_pin.sym} 2540 530 0 1 {name=l385 sig_type=std_logic lab=IOUTA}
C {lab_pin.sym} 2500 560 0 0 {name=l386 sig_type=std_logic lab=T3}
C {lab_pin.sym} 2540 560 0 1 {name=l387 sig_type=std_logic lab=VSS}
T {MSA3: to A when the bit is high, 8 unit(s) wide} 2630 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2940 560 0 0 {name=MSB3 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2960 590 0 1 {name=l388 sig_type=std_logic lab=UB3}
C {lab_pin.sym} 2960 530 0 1 {name=l389 sig_type=std_logic lab=IOUTB}
C {lab_pin.sym} 2920 560 0 0 {name=l390 sig_type=std_logic lab=TB3}
C {lab_pin.sym} 2960 560 0 1 {name=l391 sig_type=std_logic lab=VSS}
T {MSB3: to B when the bit is low} 3050 550 0 0 0.15 0.15 {}
