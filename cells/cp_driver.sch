v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {cp_driver} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=P}
C {opin.sym} -200 40 0 0 {name=p2 lab=PLA}
C {opin.sym} -200 80 0 0 {name=p3 lab=PLB}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MSPA model=pfet_01v8_hvt W=2 L=0.15}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=XA}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=P}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {phase split, inverter into side A, hvt because a plain PMOS leaks 90 nA/um at ff 105 C, 2 um so that PLA falls with PLB at ss and 105 C} -60 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MSNA model=nfet_01v8 W=0.48 L=0.15}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=XA}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=P}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {phase split, inverter into side A, 0.48 um so that PLA rises with PLB at ss and 105 C} 340 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MTPB model=pfet_01v8 W=4 L=0.15}
C {lab_pin.sym} 820 30 0 0 {name=l9 sig_type=std_logic lab=XB}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -30 0 0 {name=l11 sig_type=std_logic lab=P}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {always-on transmission gate into side B, matches the delay of the split inverter} 740 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MTNB model=nfet_01v8 W=2 L=0.15}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=XB}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=P}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {transmission gate into side B, wider NMOS for the falling input at ss_cold} 1140 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 0 0 0 {name=MI1PA model=pfet_01v8_hvt W=3 L=0.15}
C {lab_pin.sym} 1620 30 0 0 {name=l17 sig_type=std_logic lab=YA}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=XA}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {buffer, drives about 15 fF of predriver gates, hvt for power-down leakage} 1540 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MI1NA model=nfet_01v8 W=1 L=0.15}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 sig_type=std_logic lab=YA}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=XA}
C {lab_pin.sym} 2020 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {buffer} 1940 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 300 0 0 {name=MGPPA model=pfet_01v8_hvt W=6 L=0.15}
C {lab_pin.sym} 20 330 0 0 {name=l25 sig_type=std_logic lab=GPA}
C {lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=YA}
C {lab_pin.sym} 20 270 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 300 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {strong pull-up, turns the output PMOS off first on a falling plate} -60 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MGPNA model=nfet_01v8 W=2 L=0.15}
C {lab_pin.sym} 420 270 0 0 {name=l29 sig_type=std_logic lab=GPA}
C {lab_pin.sym} 380 300 0 0 {name=l30 sig_type=std_logic lab=YA}
C {lab_pin.sym} 420 330 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {weaker pull-down, turns the output PMOS on slightly late} 340 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 300 0 0 {name=MGNPA model=pfet_01v8_hvt W=6 L=0.15}
C {lab_pin.sym} 820 330 0 0 {name=l33 sig_type=std_logic lab=GNA}
C {lab_pin.sym} 780 300 0 0 {name=l34 sig_type=std_logic lab=YA}
C {lab_pin.sym} 820 270 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 300 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {weaker pull-up, turns the output NMOS on slightly late} 740 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MGNNA model=nfet_01v8 W=3 L=0.15}
C {lab_pin.sym} 1220 270 0 0 {name=l37 sig_type=std_logic lab=GNA}
C {lab_pin.sym} 1180 300 0 0 {name=l38 sig_type=std_logic lab=YA}
C {lab_pin.sym} 1220 330 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {strong pull-down, turns the output NMOS off first on a rising plate} 1140 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 300 0 0 {name=MOPA model=pfet_01v8_hvt W=32 L=0.15 nf=8}
C {lab_pin.sym} 1620 330 0 0 {name=l41 sig_type=std_logic lab=PLA}
C {lab_pin.sym} 1580 300 0 0 {name=l42 sig_type=std_logic lab=GPA}
C {lab_pin.sym} 1620 270 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 300 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {rises 0.7 pF of plate in 0.3 ns at ss_cold, hvt for power-down leakage} 1540 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MONA model=nfet_01v8 W=16 L=0.25 nf=4}
C {lab_pin.sym} 2020 270 0 0 {name=l45 sig_type=std_logic lab=PLA}
C {lab_pin.sym} 1980 300 0 0 {name=l46 sig_type=std_logic lab=GNA}
C {lab_pin.sym} 2020 330 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 300 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {falls 0.7 pF of plate in 0.3 ns at ss_cold, 0.25 um long for a tenth of the leakage at ff_hot} 1940 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 600 0 0 {name=MI1PB model=pfet_01v8_hvt W=3 L=0.15}
C {lab_pin.sym} 20 630 0 0 {name=l49 sig_type=std_logic lab=YB}
C {lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=XB}
C {lab_pin.sym} 20 570 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {matches side A} -60 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MI1NB model=nfet_01v8 W=1 L=0.15}
C {lab_pin.sym} 420 570 0 0 {name=l53 sig_type=std_logic lab=YB}
C {lab_pin.sym} 380 600 0 0 {name=l54 sig_type=std_logic lab=XB}
C {lab_pin.sym} 420 630 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {matches side A} 340 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 600 0 0 {name=MGPPB model=pfet_01v8_hvt W=6 L=0.15}
C {lab_pin.sym} 820 630 0 0 {name=l57 sig_type=std_logic lab=GPB}
C {lab_pin.sym} 780 600 0 0 {name=l58 sig_type=std_logic lab=YB}
C {lab_pin.sym} 820 570 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 600 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {matches side A} 740 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MGPNB model=nfet_01v8 W=2 L=0.15}
C {lab_pin.sym} 1220 570 0 0 {name=l61 sig_type=std_logic lab=GPB}
C {lab_pin.sym} 1180 600 0 0 {name=l62 sig_type=std_logic lab=YB}
C {lab_pin.sym} 1220 630 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {matches side A} 1140 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 600 0 0 {name=MGNPB model=pfet_01v8_hvt W=6 L=0.15}
C {lab_pin.sym} 1620 630 0 0 {name=l65 sig_type=std_logic lab=GNB}
C {lab_pin.sym} 1580 600 0 0 {name=l66 sig_type=std_logic lab=YB}
C {lab_pin.sym} 1620 570 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 600 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {matches side A} 1540 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MGNNB model=nfet_01v8 W=3 L=0.15}
C {lab_pin.sym} 2020 570 0 0 {name=l69 sig_type=std_logic lab=GNB}
C {lab_pin.sym} 1980 600 0 0 {name=l70 sig_type=std_logic lab=YB}
C {lab_pin.sym} 2020 630 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 600 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {matches side A} 1940 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 900 0 0 {name=MOPB model=pfet_01v8_hvt W=32 L=0.15 nf=8}
C {lab_pin.sym} 20 930 0 0 {name=l73 sig_type=std_logic lab=PLB}
C {lab_pin.sym} -20 900 0 0 {name=l74 sig_type=std_logic lab=GPB}
C {lab_pin.sym} 20 870 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 900 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {matches side A} -60 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MONB model=nfet_01v8 W=16 L=0.25 nf=4}
C {lab_pin.sym} 420 870 0 0 {name=l77 sig_type=std_logic lab=PLB}
C {lab_pin.sym} 380 900 0 0 {name=l78 sig_type=std_logic lab=GNB}
C {lab_pin.sym} 420 930 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 900 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {matches side A} 340 960 0 0 0.15 0.15 {}
