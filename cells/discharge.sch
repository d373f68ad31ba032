v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {discharge} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=VOUT}
C {ipin.sym} -200 40 0 0 {name=p2 lab=DISCH}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RDIS model=res_high_po W=1 L=24}
C {lab_pin.sym} 0 30 0 0 {name=l1 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 0 -30 0 0 {name=l2 sig_type=std_logic lab=DRAIN}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {8 kohm holds the peak current to 0.5 mA and VOUT still falls below 0.1 V in 2.4 us at worst} -60 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MDIS model=nfet_g5v0d10v5 W=10 L=1 nf=2}
C {lab_pin.sym} 420 -30 0 0 {name=l4 sig_type=std_logic lab=DRAIN}
C {lab_pin.sym} 380 0 0 0 {name=l5 sig_type=std_logic lab=DISCH}
C {lab_pin.sym} 420 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {L=1 leaks 0.26 nA at 5 V and 105 C where L=0.5 leaks 3.5 nA, W=10 still sinks 0.34 mA at 1.62 V and -40 C} 340 60 0 0 0.15 0.15 {}
