v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {cp_header} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {opin.sym} -200 40 0 0 {name=p2 lab=VIN}
C {ipin.sym} -200 80 0 0 {name=p3 lab=PUMP_ON}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MINP model=pfet_01v8 W=2 L=0.15}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=GATE}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=PUMP_ON}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {turns the header off within 50 ns at 1.62 V and -40 C} -60 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MINN model=nfet_01v8 W=0.42 L=1}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=PUMP_ON}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {weak on purpose, so the header turns on over tens of nanoseconds and the pump input does not draw 15 mA in one step} 340 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MSW model=pfet_g5v0d10v5 W=1200 L=0.5 nf=24}
C {lab_pin.sym} 820 30 0 0 {name=l9 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 820 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {1200 um for 15.5 ohm at 1.62 V and -40 C and 17.5 ohm at 1.62 V and 105 C} 740 60 0 0 0.15 0.15 {}
