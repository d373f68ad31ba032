v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {cp_stage} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=IN}
C {iopin.sym} -200 40 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 80 0 0 {name=p3 lab=A}
C {iopin.sym} -200 120 0 0 {name=p4 lab=B}
C {ipin.sym} -200 160 0 0 {name=p5 lab=PLA}
C {ipin.sym} -200 200 0 0 {name=p6 lab=PLB}
C {iopin.sym} -200 240 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CA model=cap_mim_m3_1 W=18 L=18}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=PLA}
T {0.67 pF, so both half-pumps give 25 uA at 5.4 V at ss_cold (0.41 pF gave 4.6 V)} -60 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CB model=cap_mim_m3_1 W=18 L=18}
C {lab_pin.sym} 400 -30 0 0 {name=l3 sig_type=std_logic lab=B}
C {lab_pin.sym} 400 30 0 0 {name=l4 sig_type=std_logic lab=PLB}
T {matches CA} 340 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MNA model=nfet_g5v0d10v5 W=4 L=0.5}
C {lab_pin.sym} 820 -30 0 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 780 0 0 0 {name=l6 sig_type=std_logic lab=B}
C {lab_pin.sym} 820 30 0 0 {name=l7 sig_type=std_logic lab=IN}
C {lab_pin.sym} 820 0 0 0 {name=l8 sig_type=std_logic lab=IN}
T {recharges the 0.67 pF node well within the half-period at ss_cold with one VDD of gate drive} 740 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MNB model=nfet_g5v0d10v5 W=4 L=0.5}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 sig_type=std_logic lab=B}
C {lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=A}
C {lab_pin.sym} 1220 30 0 0 {name=l11 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1220 0 0 0 {name=l12 sig_type=std_logic lab=IN}
T {matches MNA} 1140 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=MPA model=pfet_g5v0d10v5 W=8 L=0.5}
C {lab_pin.sym} 1620 30 0 0 {name=l13 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1580 0 0 0 {name=l14 sig_type=std_logic lab=B}
C {lab_pin.sym} 1620 -30 0 0 {name=l15 sig_type=std_logic lab=A}
C {lab_pin.sym} 1620 0 0 0 {name=l16 sig_type=std_logic lab=OUT}
T {twice MNA for the lower hole mobility, delivers within the half-period at ss_cold} 1540 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=MPB model=pfet_g5v0d10v5 W=8 L=0.5}
C {lab_pin.sym} 2020 30 0 0 {name=l17 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1980 0 0 0 {name=l18 sig_type=std_logic lab=A}
C {lab_pin.sym} 2020 -30 0 0 {name=l19 sig_type=std_logic lab=B}
C {lab_pin.sym} 2020 0 0 0 {name=l20 sig_type=std_logic lab=OUT}
T {matches MPA} 1940 60 0 0 0.15 0.15 {}
