v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {cp_stage_top} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=IN}
C {iopin.sym} -200 40 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 80 0 0 {name=p3 lab=A}
C {iopin.sym} -200 120 0 0 {name=p4 lab=B}
C {iopin.sym} -200 160 0 0 {name=p5 lab=A2}
C {iopin.sym} -200 200 0 0 {name=p6 lab=B2}
C {ipin.sym} -200 240 0 0 {name=p7 lab=PLA}
C {ipin.sym} -200 280 0 0 {name=p8 lab=PLB}
C {iopin.sym} -200 320 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CA model=cap_mim_m3_1 W=18 L=18}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=PLA}
T {same packet as the lower stages} -60 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CB model=cap_mim_m3_1 W=18 L=18}
C {lab_pin.sym} 400 -30 0 0 {name=l3 sig_type=std_logic lab=B}
C {lab_pin.sym} 400 30 0 0 {name=l4 sig_type=std_logic lab=PLB}
T {matches CA} 340 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MNA model=nfet_g5v0d10v5 W=4 L=0.5}
C {lab_pin.sym} 820 -30 0 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} 780 0 0 0 {name=l6 sig_type=std_logic lab=B}
C {lab_pin.sym} 820 30 0 0 {name=l7 sig_type=std_logic lab=IN}
C {lab_pin.sym} 820 0 0 0 {name=l8 sig_type=std_logic lab=IN}
T {as in cp_stage} 740 60 0 0 0.15 0.15 {}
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
T {as in cp_stage} 1540 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=MPB model=pfet_g5v0d10v5 W=8 L=0.5}
C {lab_pin.sym} 2020 30 0 0 {name=l17 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1980 0 0 0 {name=l18 sig_type=std_logic lab=A}
C {lab_pin.sym} 2020 -30 0 0 {name=l19 sig_type=std_logic lab=B}
C {lab_pin.sym} 2020 0 0 0 {name=l20 sig_type=std_logic lab=OUT}
T {matches MPA} 1940 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=MEA model=pfet_g5v0d10v5 W=1 L=1}
C {lab_pin.sym} 20 330 0 0 {name=l21 sig_type=std_logic lab=A}
C {lab_pin.sym} -20 300 0 0 {name=l22 sig_type=std_logic lab=GA}
C {lab_pin.sym} 20 270 0 0 {name=l23 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 300 0 0 {name=l24 sig_type=std_logic lab=OUT}
T {assist beside MNA, narrow and long so that it turns off before its node has risen far and returns under 1 % of the packet} -60 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 300 0 0 {name=MEB model=pfet_g5v0d10v5 W=1 L=1}
C {lab_pin.sym} 420 330 0 0 {name=l25 sig_type=std_logic lab=B}
C {lab_pin.sym} 380 300 0 0 {name=l26 sig_type=std_logic lab=GB}
C {lab_pin.sym} 420 270 0 0 {name=l27 sig_type=std_logic lab=IN}
C {lab_pin.sym} 420 300 0 0 {name=l28 sig_type=std_logic lab=OUT}
T {matches MEA} 340 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 300 0 0 {name=MGPA model=pfet_g5v0d10v5 W=1 L=0.5}
C {lab_pin.sym} 820 330 0 0 {name=l29 sig_type=std_logic lab=GA}
C {lab_pin.sym} 780 300 0 0 {name=l30 sig_type=std_logic lab=B}
C {lab_pin.sym} 820 270 0 0 {name=l31 sig_type=std_logic lab=A}
C {lab_pin.sym} 820 300 0 0 {name=l32 sig_type=std_logic lab=OUT}
T {holds GA at node A while A delivers, only 20 fF of gate to move} 740 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 300 0 0 {name=MGNA model=nfet_g5v0d10v5 W=1 L=0.5}
C {lab_pin.sym} 1220 270 0 0 {name=l33 sig_type=std_logic lab=GA}
C {lab_pin.sym} 1180 300 0 0 {name=l34 sig_type=std_logic lab=B}
C {lab_pin.sym} 1220 330 0 0 {name=l35 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1220 300 0 0 {name=l36 sig_type=std_logic lab=A2}
T {pulls GA to the stage-2 node while A recharges, two VDD of gate drive} 1140 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 300 0 0 {name=MGPB model=pfet_g5v0d10v5 W=1 L=0.5}
C {lab_pin.sym} 1620 330 0 0 {name=l37 sig_type=std_logic lab=GB}
C {lab_pin.sym} 1580 300 0 0 {name=l38 sig_type=std_logic lab=A}
C {lab_pin.sym} 1620 270 0 0 {name=l39 sig_type=std_logic lab=B}
C {lab_pin.sym} 1620 300 0 0 {name=l40 sig_type=std_logic lab=OUT}
T {matches MGPA} 1540 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 300 0 0 {name=MGNB model=nfet_g5v0d10v5 W=1 L=0.5}
C {lab_pin.sym} 2020 270 0 0 {name=l41 sig_type=std_logic lab=GB}
C {lab_pin.sym} 1980 300 0 0 {name=l42 sig_type=std_logic lab=A}
C {lab_pin.sym} 2020 330 0 0 {name=l43 sig_type=std_logic lab=B2}
C {lab_pin.sym} 2020 300 0 0 {name=l44 sig_type=std_logic lab=B2}
T {matches MGNA} 1940 360 0 0 0.15 0.15 {}
