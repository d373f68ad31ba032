v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {comparator} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=FB}
C {ipin.sym} -200 40 0 0 {name=p2 lab=VREF}
C {ipin.sym} -200 80 0 0 {name=p3 lab=BIAS_ON}
C {opin.sym} -200 120 0 0 {name=p4 lab=PUMP}
C {opin.sym} -200 160 0 0 {name=p5 lab=ABOVE}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 240 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MOFFP model=pfet_01v8_hvt W=0.42 L=0.15}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=BIAS_OFF}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=BIAS_ON}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {minimum inverter, drives three switch gates} -60 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MOFFN model=nfet_01v8 W=0.42 L=0.15}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=BIAS_OFF}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=BIAS_ON}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {minimum inverter} 340 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MRSW model=pfet_01v8 W=1 L=0.5}
C {lab_pin.sym} 820 30 0 0 {name=l9 sig_type=std_logic lab=RTOP}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=BIAS_OFF}
C {lab_pin.sym} 820 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {under 5 mV drop at 2.4 uA, negligible beside the resistor} 740 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=RREF model=res_high_po_0p35 L=400}
C {lab_pin.sym} 1200 30 0 0 {name=l13 sig_type=std_logic lab=RTOP}
C {lab_pin.sym} 1200 -30 0 0 {name=l14 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1180 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {2.8 uA from VDD less one VGS at tt, so the step delay stays under 5 ns at 1.62 V, poly for low temperature drift} 1140 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MREF model=nfet_01v8 W=2 L=1 nf=2}
C {lab_pin.sym} 1620 -30 0 0 {name=l16 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1580 0 0 0 {name=l17 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1620 30 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {1 um fingers, the unit for every NMOS mirror} 1540 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MREFOFF model=nfet_01v8 W=0.42 L=0.15}
C {lab_pin.sym} 2020 -30 0 0 {name=l20 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1980 0 0 0 {name=l21 sig_type=std_logic lab=BIAS_OFF}
C {lab_pin.sym} 2020 30 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {holds every NMOS mirror off during power-down} 1940 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MPBN model=nfet_01v8 W=1 L=1}
C {lab_pin.sym} 20 270 0 0 {name=l24 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} -20 300 0 0 {name=l25 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 20 330 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {half the reference, 1.4 uA into the PMOS bias diode} -60 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MPB model=pfet_01v8 W=2 L=2}
C {lab_pin.sym} 420 330 0 0 {name=l28 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 380 300 0 0 {name=l29 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 420 270 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 300 0 0 {name=l31 sig_type=std_logic lab=VDD}
T {2 um unit finger for the bleed mirror} 340 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 300 0 0 {name=MPBOFF model=pfet_01v8_hvt W=0.42 L=0.15}
C {lab_pin.sym} 820 330 0 0 {name=l32 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 780 300 0 0 {name=l33 sig_type=std_logic lab=BIAS_ON}
C {lab_pin.sym} 820 270 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 300 0 0 {name=l35 sig_type=std_logic lab=VDD}
T {holds the bleed sources off during power-down} 740 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MTAIL model=nfet_01v8 W=28 L=1 nf=28}
C {lab_pin.sym} 1220 270 0 0 {name=l36 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1180 300 0 0 {name=l37 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1220 330 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {14 times the reference, about 37 uA tail at tt, so the pair's gm outweighs the load offset} 1140 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MIN1 model=nfet_01v8 W=24 L=1 nf=4}
C {lab_pin.sym} 1620 270 0 0 {name=l40 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1580 300 0 0 {name=l41 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1620 330 0 0 {name=l42 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1620 300 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {24 um2 for 1.0 mV sigma pair offset, weak inversion for gm, no wider because its drain capacitance on N1 sets the step delay at 1.62 V} 1540 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MIN2 model=nfet_01v8 W=24 L=1 nf=4}
C {lab_pin.sym} 2020 270 0 0 {name=l44 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1980 300 0 0 {name=l45 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 2020 330 0 0 {name=l46 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2020 300 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {matched to MIN1} 1940 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MBLEED1 model=pfet_01v8 W=18 L=2 nf=9}
C {lab_pin.sym} 20 630 0 0 {name=l48 sig_type=std_logic lab=N1}
C {lab_pin.sym} -20 600 0 0 {name=l49 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 20 570 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l51 sig_type=std_logic lab=VDD}
T {supplies 12 uA of the branch, the tail's increase included, so the loads keep 6.5 uA and stay small, 36 um2 for matching} -60 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MBLEED2 model=pfet_01v8 W=18 L=2 nf=9}
C {lab_pin.sym} 420 630 0 0 {name=l52 sig_type=std_logic lab=N2}
C {lab_pin.sym} 380 600 0 0 {name=l53 sig_type=std_logic lab=PBIAS}
C {lab_pin.sym} 420 570 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 600 0 0 {name=l55 sig_type=std_logic lab=VDD}
T {matched to MBLEED1} 340 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=MLOAD1 model=pfet_01v8_lvt W=1.2 L=0.6}
C {lab_pin.sym} 820 630 0 0 {name=l56 sig_type=std_logic lab=N1}
C {lab_pin.sym} 780 600 0 0 {name=l57 sig_type=std_logic lab=N1}
C {lab_pin.sym} 820 570 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 600 0 0 {name=l59 sig_type=std_logic lab=VDD}
T {low-VT for headroom at 1.62 V and -40 C, 0.72 um2 sets the largest part of the offset, and more area slows N1 past the delay rows} 740 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=MLOAD2 model=pfet_01v8_lvt W=1.2 L=0.6}
C {lab_pin.sym} 1220 630 0 0 {name=l60 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1180 600 0 0 {name=l61 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1220 570 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 600 0 0 {name=l63 sig_type=std_logic lab=VDD}
T {matched to MLOAD1} 1140 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 600 0 0 {name=MCROSS1 model=pfet_01v8_lvt W=0.84 L=0.6}
C {lab_pin.sym} 1620 630 0 0 {name=l64 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1580 600 0 0 {name=l65 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1620 570 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 600 0 0 {name=l67 sig_type=std_logic lab=VDD}
T {0.7 of the diode, raises the gain but never latches} 1540 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 600 0 0 {name=MCROSS2 model=pfet_01v8_lvt W=0.84 L=0.6}
C {lab_pin.sym} 2020 630 0 0 {name=l68 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1980 600 0 0 {name=l69 sig_type=std_logic lab=N1}
C {lab_pin.sym} 2020 570 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 600 0 0 {name=l71 sig_type=std_logic lab=VDD}
T {matched to MCROSS1} 1940 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MHYS model=nfet_01v8 W=0.42 L=3.1}
C {lab_pin.sym} 20 870 0 0 {name=l72 sig_type=std_logic lab=HYST}
C {lab_pin.sym} -20 900 0 0 {name=l73 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 20 930 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {about 0.31 uA at tt, 2*I/gm of the pair gives 1.8 mV of hysteresis, shortened with the tail to hold it} -60 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MHYS1 model=nfet_01v8 W=0.42 L=0.15}
C {lab_pin.sym} 420 870 0 0 {name=l76 sig_type=std_logic lab=N1}
C {lab_pin.sym} 380 900 0 0 {name=l77 sig_type=std_logic lab=ABOVE}
C {lab_pin.sym} 420 930 0 0 {name=l78 sig_type=std_logic lab=HYST}
C {lab_pin.sym} 420 900 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {steers the hysteresis current to N1 while ABOVE is high} 340 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MHYS2 model=nfet_01v8 W=0.42 L=0.15}
C {lab_pin.sym} 820 870 0 0 {name=l80 sig_type=std_logic lab=N2}
C {lab_pin.sym} 780 900 0 0 {name=l81 sig_type=std_logic lab=PUMP}
C {lab_pin.sym} 820 930 0 0 {name=l82 sig_type=std_logic lab=HYST}
C {lab_pin.sym} 820 900 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {steers it to N2 while PUMP is high} 740 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 900 0 0 {name=MHEAD model=pfet_01v8_hvt W=2 L=0.15}
C {lab_pin.sym} 1220 930 0 0 {name=l84 sig_type=std_logic lab=HEAD}
C {lab_pin.sym} 1180 900 0 0 {name=l85 sig_type=std_logic lab=BIAS_OFF}
C {lab_pin.sym} 1220 870 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 900 0 0 {name=l87 sig_type=std_logic lab=VDD}
T {cuts 50 nA of low-VT leakage at ff 105 C during power-down} 1140 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 900 0 0 {name=MGAIN1 model=pfet_01v8_lvt W=1.8 L=0.6}
C {lab_pin.sym} 1620 930 0 0 {name=l88 sig_type=std_logic lab=GAIN}
C {lab_pin.sym} 1580 900 0 0 {name=l89 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1620 870 0 0 {name=l90 sig_type=std_logic lab=HEAD}
C {lab_pin.sym} 1620 900 0 0 {name=l91 sig_type=std_logic lab=VDD}
T {1.5 times the diode current, same L as the loads} 1540 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 900 0 0 {name=MGAIN2 model=pfet_01v8_lvt W=1.8 L=0.6}
C {lab_pin.sym} 2020 930 0 0 {name=l92 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 1980 900 0 0 {name=l93 sig_type=std_logic lab=N2}
C {lab_pin.sym} 2020 870 0 0 {name=l94 sig_type=std_logic lab=HEAD}
C {lab_pin.sym} 2020 900 0 0 {name=l95 sig_type=std_logic lab=VDD}
T {matched to MGAIN1} 1940 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MMIR1 model=nfet_01v8 W=0.7 L=1.4}
C {lab_pin.sym} 20 1170 0 0 {name=l96 sig_type=std_logic lab=MIR}
C {lab_pin.sym} -20 1200 0 0 {name=l97 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 20 1230 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l99 sig_type=std_logic lab=VSS}
T {short mirror keeps the MIR pole above 1 GHz} -60 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MMIR2 model=nfet_01v8 W=0.7 L=1.4}
C {lab_pin.sym} 420 1170 0 0 {name=l100 sig_type=std_logic lab=GAIN}
C {lab_pin.sym} 380 1200 0 0 {name=l101 sig_type=std_logic lab=MIR}
C {lab_pin.sym} 420 1230 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1200 0 0 {name=l103 sig_type=std_logic lab=VSS}
T {matched to MMIR1} 340 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MHOLD model=nfet_01v8 W=0.42 L=0.15}
C {lab_pin.sym} 820 1170 0 0 {name=l104 sig_type=std_logic lab=GAIN}
C {lab_pin.sym} 780 1200 0 0 {name=l105 sig_type=std_logic lab=BIAS_OFF}
C {lab_pin.sym} 820 1230 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1200 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {holds ABOVE low and PUMP high during power-down} 740 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 1200 0 0 {name=MINV1P model=pfet_01v8_hvt W=0.42 L=0.15}
C {lab_pin.sym} 1220 1230 0 0 {name=l108 sig_type=std_logic lab=PUMP_PRE}
C {lab_pin.sym} 1180 1200 0 0 {name=l109 sig_type=std_logic lab=GAIN}
C {lab_pin.sym} 1220 1170 0 0 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1200 0 0 {name=l111 sig_type=std_logic lab=VDD}
T {smallest load on GAIN} 1140 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MINV1N model=nfet_01v8 W=0.42 L=0.15}
C {lab_pin.sym} 1620 1170 0 0 {name=l112 sig_type=std_logic lab=PUMP_PRE}
C {lab_pin.sym} 1580 1200 0 0 {name=l113 sig_type=std_logic lab=GAIN}
C {lab_pin.sym} 1620 1230 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1200 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {smallest load on GAIN} 1540 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 1200 0 0 {name=MINV2P model=pfet_01v8_hvt W=1.26 L=0.15}
C {lab_pin.sym} 2020 1230 0 0 {name=l116 sig_type=std_logic lab=ABOVE}
C {lab_pin.sym} 1980 1200 0 0 {name=l117 sig_type=std_logic lab=PUMP_PRE}
C {lab_pin.sym} 2020 1170 0 0 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 1200 0 0 {name=l119 sig_type=std_logic lab=VDD}
T {drives MINV3 and the sequencer buffer} 1940 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MINV2N model=nfet_01v8 W=0.64 L=0.15}
C {lab_pin.sym} 20 1470 0 0 {name=l120 sig_type=std_logic lab=ABOVE}
C {lab_pin.sym} -20 1500 0 0 {name=l121 sig_type=std_logic lab=PUMP_PRE}
C {lab_pin.sym} 20 1530 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1500 0 0 {name=l123 sig_type=std_logic lab=VSS}
T {drives MINV3 and the sequencer buffer} -60 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 1500 0 0 {name=MINV3P model=pfet_01v8_hvt W=1.68 L=0.15}
C {lab_pin.sym} 420 1530 0 0 {name=l124 sig_type=std_logic lab=PUMP}
C {lab_pin.sym} 380 1500 0 0 {name=l125 sig_type=std_logic lab=ABOVE}
C {lab_pin.sym} 420 1470 0 0 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1500 0 0 {name=l127 sig_type=std_logic lab=VDD}
T {10 fF and a flip-flop input in under 0.3 ns} 340 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MINV3N model=nfet_01v8 W=0.84 L=0.15}
C {lab_pin.sym} 820 1470 0 0 {name=l128 sig_type=std_logic lab=PUMP}
C {lab_pin.sym} 780 1500 0 0 {name=l129 sig_type=std_logic lab=ABOVE}
C {lab_pin.sym} 820 1530 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1500 0 0 {name=l131 sig_type=std_logic lab=VSS}
T {10 fF and a flip-flop input in under 0.3 ns} 740 1560 0 0 0.15 0.15 {}
