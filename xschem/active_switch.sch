v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Active switch} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -1000 -100 0 0 {name=p1 lab=D}
C {iopin.sym} -1000 -70 0 0 {name=p2 lab=VSS}
C {iopin.sym} -1000 -40 0 0 {name=p3 lab=VDD}
C {ipin.sym} -1000 -10 0 0 {name=p4 lab=T3}
C {ipin.sym} -1000 20 0 0 {name=p5 lab=T2}
C {ipin.sym} -1000 50 0 0 {name=p6 lab=T1}
C {ipin.sym} -1000 80 0 0 {name=p7 lab=T0}
C {opin.sym} -1000 110 0 0 {name=p8 lab=GATE}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN L=0.15 W=15.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {MN: about 75 Ohm at tt and Vgs = 1.3 V, at least 65 Ohm at ff} 110 -10 0 0 0.15 0.15 {}
C {comparator.sym} 600 0 0 0 {name=x1}
C {lab_pin.sym} 450 -30 0 0 {name=l5 sig_type=std_logic lab=D}
C {lab_pin.sym} 450 -10 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 450 10 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 450 30 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 750 -30 0 1 {name=l9 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 750 -10 0 1 {name=l10 sig_type=std_logic lab=ITRIMA}
C {lab_pin.sym} 750 10 0 1 {name=l11 sig_type=std_logic lab=ITRIMB}
C {lab_pin.sym} 750 30 0 1 {name=l12 sig_type=std_logic lab=GATE}
T {INN is tied to VSS at the switch source} 450 100 0 0 0.15 0.15 {}
C {trim_dac.sym} 1200 0 0 0 {name=x2}
C {lab_pin.sym} 1050 -60 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1050 -40 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1050 -20 0 0 {name=l15 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1050 0 0 0 {name=l16 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1050 20 0 0 {name=l17 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1050 40 0 0 {name=l18 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1050 60 0 0 {name=l19 sig_type=std_logic lab=T0}
C {lab_pin.sym} 1350 -10 0 1 {name=l20 sig_type=std_logic lab=ITRIMA}
C {lab_pin.sym} 1350 10 0 1 {name=l21 sig_type=std_logic lab=ITRIMB}
