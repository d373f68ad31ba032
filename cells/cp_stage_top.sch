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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=MEA model=pfet_g5v0d10v5 W=4 L=0.5}
C {lab_pin.sym} 20 330 0 0 {name=l21 sig_type=std_logic lab=A}
C {lab_pin.sym} -20 300 0 0 {name=l22 sig_type=std_logic lab=GA}
C {lab_pin.sym} 20 270 0 0 {name=l23 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 300 0 0 {name=l24 sig_type=std_logic lab=OUT}
T {assist beside MNA, halves the recharge resistance at ss_cold} -60 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 300 0 0 {name=MEB model=pfet_g5v0d10v5 W=4 L=0.5}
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
C {sky130_fd_pr/diode.sym} 0 600 0 0 {name=DDNW model=model__parasitic__diode_ps2dn area=250e-12 perim=70e-6}
C {lab_pin.sym} 0 630 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 570 0 0 {name=l46 sig_type=std_logic lab=IN}
T {estimate, deep n-well of 25 x 10 um on the stage input} -60 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/diode.sym} 400 600 0 0 {name=DPWA model=model__parasitic__diode_pw2dn area=10e-12 perim=13e-6}
C {lab_pin.sym} 400 630 0 0 {name=l47 sig_type=std_logic lab=A2}
C {lab_pin.sym} 400 570 0 0 {name=l48 sig_type=std_logic lab=IN}
T {p-well of MGNA on A2 inside the deep n-well} 340 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/diode.sym} 800 600 0 0 {name=DPWB model=model__parasitic__diode_pw2dn area=10e-12 perim=13e-6}
C {lab_pin.sym} 800 630 0 0 {name=l49 sig_type=std_logic lab=B2}
C {lab_pin.sym} 800 570 0 0 {name=l50 sig_type=std_logic lab=IN}
T {p-well of MGNB on B2 inside the deep n-well} 740 660 0 0 0.15 0.15 {}
C {capa.sym} 1200 600 0 0 {name=CWNW value=20f}
C {lab_pin.sym} 1200 570 0 0 {name=l51 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1200 630 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {estimated n-well of the PMOS to substrate} 1140 660 0 0 0.15 0.15 {}
C {capa.sym} 1600 600 0 0 {name=CWA value=10f}
C {lab_pin.sym} 1600 570 0 0 {name=l53 sig_type=std_logic lab=A}
C {lab_pin.sym} 1600 630 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {estimated wiring of node A} 1540 660 0 0 0.15 0.15 {}
C {capa.sym} 2000 600 0 0 {name=CWB value=10f}
C {lab_pin.sym} 2000 570 0 0 {name=l55 sig_type=std_logic lab=B}
C {lab_pin.sym} 2000 630 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {estimated wiring of node B} 1940 660 0 0 0.15 0.15 {}
C {capa.sym} 0 900 0 0 {name=CWGA value=3f}
C {lab_pin.sym} 0 870 0 0 {name=l57 sig_type=std_logic lab=GA}
C {lab_pin.sym} 0 930 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {estimated wiring of the assist gate} -60 960 0 0 0.15 0.15 {}
C {capa.sym} 400 900 0 0 {name=CWGB value=3f}
C {lab_pin.sym} 400 870 0 0 {name=l59 sig_type=std_logic lab=GB}
C {lab_pin.sym} 400 930 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {estimated wiring of the assist gate} 340 960 0 0 0.15 0.15 {}
C {capa.sym} 800 900 0 0 {name=CWPA value=12f}
C {lab_pin.sym} 800 870 0 0 {name=l61 sig_type=std_logic lab=PLA}
C {lab_pin.sym} 800 930 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {estimated bottom plate and wiring to substrate} 740 960 0 0 0.15 0.15 {}
C {capa.sym} 1200 900 0 0 {name=CWPB value=12f}
C {lab_pin.sym} 1200 870 0 0 {name=l63 sig_type=std_logic lab=PLB}
C {lab_pin.sym} 1200 930 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {estimated bottom plate and wiring to substrate} 1140 960 0 0 0.15 0.15 {}
