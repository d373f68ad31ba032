v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {cp_bypass} 0 -200 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=V2}
C {iopin.sym} -200 40 0 0 {name=p2 lab=VOUT}
C {ipin.sym} -200 80 0 0 {name=p3 lab=LOW}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MSW model=pfet_g5v0d10v5 W=60 L=0.5 nf=6}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=V2}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VH}
T {60 um for 137 ohm at 3.3 V and ff_hot, 0.5 % of the two-stage half-pump there, at most 3.5 V gate to channel} -60 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MWA model=pfet_g5v0d10v5 W=2 L=0.5}
C {lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=VH}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=V2}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VH}
T {takes the well to V2 once V2 is a threshold above VOUT, small as it only charges the well, at most 1.2 V} 340 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MWB model=pfet_g5v0d10v5 W=2 L=0.5}
C {lab_pin.sym} 820 30 0 0 {name=l9 sig_type=std_logic lab=VH}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=V2}
C {lab_pin.sym} 820 -30 0 0 {name=l11 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VH}
T {matches MWA, for VOUT above V2} 740 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MWC model=pfet_g5v0d10v5 W=2 L=0.5}
C {lab_pin.sym} 1220 30 0 0 {name=l13 sig_type=std_logic lab=VH}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=G}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VH}
T {holds the well at VOUT while the switch is on, where V2 and VOUT lie too close for MWA or MWB, at most 3.5 V} 1140 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=MPG model=pfet_g5v0d10v5 W=1 L=1}
C {lab_pin.sym} 1620 30 0 0 {name=l17 sig_type=std_logic lab=G}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 sig_type=std_logic lab=VH}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=VH}
T {holds the switch gate at the well, weaker than MNG and MNGC, at most 4.0 V with the well at 5.94 V} 1540 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=MPGN model=pfet_g5v0d10v5 W=1 L=1}
C {lab_pin.sym} 20 330 0 0 {name=l21 sig_type=std_logic lab=GN}
C {lab_pin.sym} -20 300 0 0 {name=l22 sig_type=std_logic lab=G}
C {lab_pin.sym} 20 270 0 0 {name=l23 sig_type=std_logic lab=VH}
C {lab_pin.sym} 20 300 0 0 {name=l24 sig_type=std_logic lab=VH}
T {matches MPG} -60 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 300 0 0 {name=MNGC model=nfet_g5v0d10v5 W=2 L=0.5}
C {lab_pin.sym} 420 270 0 0 {name=l25 sig_type=std_logic lab=G}
C {lab_pin.sym} 380 300 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 330 0 0 {name=l27 sig_type=std_logic lab=YG}
C {lab_pin.sym} 420 300 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {cascode at VDD so that MNG never sees the well, at most 4.3 V, 5.94 V less VDD at 1.62 V} 340 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 300 0 0 {name=MNG model=nfet_g5v0d10v5 W=2 L=0.5}
C {lab_pin.sym} 820 270 0 0 {name=l29 sig_type=std_logic lab=YG}
C {lab_pin.sym} 780 300 0 0 {name=l30 sig_type=std_logic lab=LOW}
C {lab_pin.sym} 820 330 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {pulls the switch gate to VSS in the 3.3 V range from VDD, so it holds at any well voltage, at most VDD} 740 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 300 0 0 {name=MGNF model=pfet_g5v0d10v5 W=2 L=0.5}
C {lab_pin.sym} 1220 330 0 0 {name=l33 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1180 300 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 270 0 0 {name=l35 sig_type=std_logic lab=GN}
C {lab_pin.sym} 1220 300 0 0 {name=l36 sig_type=std_logic lab=GN}
T {in a well of its own, stops GN near VDD instead of VSS, which keeps MPG and MPGN under 5.5 V, at most VDD} 1140 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 300 0 0 {name=MNGN model=nfet_g5v0d10v5 W=2 L=0.5}
C {lab_pin.sym} 1620 270 0 0 {name=l37 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1580 300 0 0 {name=l38 sig_type=std_logic lab=LOWN}
C {lab_pin.sym} 1620 330 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 300 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {as MNG, at most 3.5 V, the well in the 3.3 V range} 1540 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 600 0 0 {name=MINVP model=pfet_01v8_hvt W=0.84 L=0.15}
C {lab_pin.sym} 20 630 0 0 {name=l41 sig_type=std_logic lab=LOWN}
C {lab_pin.sym} -20 600 0 0 {name=l42 sig_type=std_logic lab=LOW}
C {lab_pin.sym} 20 570 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {LOW is static, so small, hvt for power-down leakage} -60 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MINVN model=nfet_01v8 W=0.42 L=0.15}
C {lab_pin.sym} 420 570 0 0 {name=l45 sig_type=std_logic lab=LOWN}
C {lab_pin.sym} 380 600 0 0 {name=l46 sig_type=std_logic lab=LOW}
C {lab_pin.sym} 420 630 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {minimum width} 340 660 0 0 0.15 0.15 {}
T {estimated wiring} 0 1100 0 0 0.3 0.3 {}
C {capa.sym} 0 1200 0 0 {name=CWG value=5f}
C {lab_pin.sym} 0 1170 0 0 {name=l49 sig_type=std_logic lab=G}
C {lab_pin.sym} 0 1230 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {estimated wiring} -60 1260 0 0 0.15 0.15 {}
C {capa.sym} 400 1200 0 0 {name=CWH value=5f}
C {lab_pin.sym} 400 1170 0 0 {name=l51 sig_type=std_logic lab=VH}
C {lab_pin.sym} 400 1230 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {estimated wiring} 340 1260 0 0 0.15 0.15 {}
C {capa.sym} 800 1200 0 0 {name=CWGN value=2f}
C {lab_pin.sym} 800 1170 0 0 {name=l53 sig_type=std_logic lab=GN}
C {lab_pin.sym} 800 1230 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {estimated wiring} 740 1260 0 0 0.15 0.15 {}
