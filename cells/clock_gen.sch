v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {clock_gen} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} -200 40 0 0 {name=p2 lab=RUN}
C {ipin.sym} -200 80 0 0 {name=p3 lab=PUMP}
C {opin.sym} -200 120 0 0 {name=p4 lab=P0}
C {opin.sym} -200 160 0 0 {name=p5 lab=P1}
C {opin.sym} -200 200 0 0 {name=p6 lab=BOOST}
C {iopin.sym} -200 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -200 280 0 0 {name=p8 lab=VSS}
C {sky130_stdcells/and2_2.sym} 0 0 0 0 {name=XGATE VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} -60 -20 0 0 {name=l1 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -60 20 0 0 {name=l2 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 60 0 0 0 {name=l3 sig_type=std_logic lab=CLKG}
T {blocks CLK at the input, x2 for eight clock pins} -60 60 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_2.sym} 400 0 0 0 {name=XCLKN VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 360 0 0 0 {name=l4 sig_type=std_logic lab=CLKG}
C {lab_pin.sym} 440 0 0 0 {name=l5 sig_type=std_logic lab=CLKN}
T {falling-edge clock, x2 for four clock pins} 340 60 0 0 0.15 0.15 {}
C {sky130_stdcells/xor2_1.sym} 800 0 0 0 {name=XT0R VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 740 -20 0 0 {name=l6 sig_type=std_logic lab=QR0}
C {lab_pin.sym} 740 20 0 0 {name=l7 sig_type=std_logic lab=PUMP}
C {lab_pin.sym} 860 0 0 0 {name=l8 sig_type=std_logic lab=DR0}
T {toggle on a rising edge while PUMP is high} 740 60 0 0 0.15 0.15 {}
C {sky130_stdcells/dfxtp_1.sym} 1200 0 0 0 {name=XQR0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1110 -10 0 0 {name=l9 sig_type=std_logic lab=CLKG}
C {lab_pin.sym} 1110 10 0 0 {name=l10 sig_type=std_logic lab=DR0}
C {lab_pin.sym} 1290 -10 0 0 {name=l11 sig_type=std_logic lab=QR0}
T {rising half of the double-edge toggle} 1140 60 0 0 0.15 0.15 {}
C {sky130_stdcells/xor2_1.sym} 1600 0 0 0 {name=XT0F VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1540 -20 0 0 {name=l12 sig_type=std_logic lab=QF0}
C {lab_pin.sym} 1540 20 0 0 {name=l13 sig_type=std_logic lab=PUMP}
C {lab_pin.sym} 1660 0 0 0 {name=l14 sig_type=std_logic lab=DF0}
T {toggle on a falling edge while PUMP is high} 1540 60 0 0 0.15 0.15 {}
C {sky130_stdcells/dfxtp_1.sym} 2000 0 0 0 {name=XQF0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1910 -10 0 0 {name=l15 sig_type=std_logic lab=CLKN}
C {lab_pin.sym} 1910 10 0 0 {name=l16 sig_type=std_logic lab=DF0}
C {lab_pin.sym} 2090 -10 0 0 {name=l17 sig_type=std_logic lab=QF0}
T {falling half of the double-edge toggle} 1940 60 0 0 0.15 0.15 {}
C {sky130_stdcells/xor2_1.sym} 0 300 0 0 {name=XP0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} -60 280 0 0 {name=l18 sig_type=std_logic lab=QR0}
C {lab_pin.sym} -60 320 0 0 {name=l19 sig_type=std_logic lab=QF0}
C {lab_pin.sym} 60 300 0 0 {name=l20 sig_type=std_logic lab=P0}
T {one edge per enabled CLK edge, drives three drivers of about 5 fF} -60 360 0 0 0.15 0.15 {}
C {sky130_stdcells/dfxtp_1.sym} 400 300 0 0 {name=XSF VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 310 290 0 0 {name=l21 sig_type=std_logic lab=CLKN}
C {lab_pin.sym} 310 310 0 0 {name=l22 sig_type=std_logic lab=PUMP}
C {lab_pin.sym} 490 290 0 0 {name=l23 sig_type=std_logic lab=SF}
T {PUMP as the last falling edge saw it} 340 360 0 0 0.15 0.15 {}
C {sky130_stdcells/and2_1.sym} 800 300 0 0 {name=XOK VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 740 280 0 0 {name=l24 sig_type=std_logic lab=PUMP}
C {lab_pin.sym} 740 320 0 0 {name=l25 sig_type=std_logic lab=SF}
C {lab_pin.sym} 860 300 0 0 {name=l26 sig_type=std_logic lab=OK}
T {both edges of this period enabled} 740 360 0 0 0.15 0.15 {}
C {sky130_stdcells/inv_1.sym} 1200 300 0 0 {name=XC1N VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1160 300 0 0 {name=l27 sig_type=std_logic lab=C1}
C {lab_pin.sym} 1240 300 0 0 {name=l28 sig_type=std_logic lab=C1N}
T {counter next state} 1140 360 0 0 0.15 0.15 {}
C {sky130_stdcells/nand2_1.sym} 1600 300 0 0 {name=XN0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1540 280 0 0 {name=l29 sig_type=std_logic lab=C0}
C {lab_pin.sym} 1540 320 0 0 {name=l30 sig_type=std_logic lab=C1N}
C {lab_pin.sym} 1660 300 0 0 {name=l31 sig_type=std_logic lab=N0}
T {counter next state} 1540 360 0 0 0.15 0.15 {}
C {sky130_stdcells/and2_1.sym} 2000 300 0 0 {name=XD0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1940 280 0 0 {name=l32 sig_type=std_logic lab=OK}
C {lab_pin.sym} 1940 320 0 0 {name=l33 sig_type=std_logic lab=N0}
C {lab_pin.sym} 2060 300 0 0 {name=l34 sig_type=std_logic lab=D0}
T {counter next state} 1940 360 0 0 0.15 0.15 {}
C {sky130_stdcells/o21a_1.sym} 0 600 0 0 {name=XD1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} -80 560 0 0 {name=l35 sig_type=std_logic lab=C0}
C {lab_pin.sym} -80 600 0 0 {name=l36 sig_type=std_logic lab=C1}
C {lab_pin.sym} -80 640 0 0 {name=l37 sig_type=std_logic lab=OK}
C {lab_pin.sym} 80 600 0 0 {name=l38 sig_type=std_logic lab=D1}
T {counter next state} -60 660 0 0 0.15 0.15 {}
C {sky130_stdcells/and3_1.sym} 400 600 0 0 {name=XDB VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 340 560 0 0 {name=l39 sig_type=std_logic lab=OK}
C {lab_pin.sym} 340 600 0 0 {name=l40 sig_type=std_logic lab=C0}
C {lab_pin.sym} 340 640 0 0 {name=l41 sig_type=std_logic lab=C1}
C {lab_pin.sym} 460 600 0 0 {name=l42 sig_type=std_logic lab=DB}
T {fourth enabled pair in a row} 340 660 0 0 0.15 0.15 {}
C {sky130_stdcells/dfrtp_1.sym} 800 600 0 0 {name=XC0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 710 580 0 0 {name=l43 sig_type=std_logic lab=CLKG}
C {lab_pin.sym} 710 600 0 0 {name=l44 sig_type=std_logic lab=D0}
C {lab_pin.sym} 710 620 0 0 {name=l45 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 890 580 0 0 {name=l46 sig_type=std_logic lab=C0}
T {saturating count of enabled periods, cleared while RUN is low} 740 660 0 0 0.15 0.15 {}
C {sky130_stdcells/dfrtp_1.sym} 1200 600 0 0 {name=XC1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1110 580 0 0 {name=l47 sig_type=std_logic lab=CLKG}
C {lab_pin.sym} 1110 600 0 0 {name=l48 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1110 620 0 0 {name=l49 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1290 580 0 0 {name=l50 sig_type=std_logic lab=C1}
T {saturating count of enabled periods} 1140 660 0 0 0.15 0.15 {}
C {sky130_stdcells/dfrtp_1.sym} 1600 600 0 0 {name=XBOOST VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1510 580 0 0 {name=l51 sig_type=std_logic lab=CLKG}
C {lab_pin.sym} 1510 600 0 0 {name=l52 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1510 620 0 0 {name=l53 sig_type=std_logic lab=RUN}
C {lab_pin.sym} 1690 580 0 0 {name=l54 sig_type=std_logic lab=BOOST}
T {set after eight enabled edges, cleared by the first skip} 1540 660 0 0 0.15 0.15 {}
C {sky130_stdcells/and2_1.sym} 2000 600 0 0 {name=XE1F VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1940 580 0 0 {name=l55 sig_type=std_logic lab=PUMP}
C {lab_pin.sym} 1940 620 0 0 {name=l56 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} 2060 600 0 0 {name=l57 sig_type=std_logic lab=E1F}
T {half-pump 1 on a falling edge} 1940 660 0 0 0.15 0.15 {}
C {sky130_stdcells/and3_1.sym} 0 900 0 0 {name=XE1R VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} -60 860 0 0 {name=l58 sig_type=std_logic lab=PUMP}
C {lab_pin.sym} -60 900 0 0 {name=l59 sig_type=std_logic lab=BOOST}
C {lab_pin.sym} -60 940 0 0 {name=l60 sig_type=std_logic lab=SF}
C {lab_pin.sym} 60 900 0 0 {name=l61 sig_type=std_logic lab=E1R}
T {half-pump 1 on a rising edge, not after a skipped falling edge} -60 960 0 0 0.15 0.15 {}
C {sky130_stdcells/xor2_1.sym} 400 900 0 0 {name=XT1R VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 340 880 0 0 {name=l62 sig_type=std_logic lab=QR1}
C {lab_pin.sym} 340 920 0 0 {name=l63 sig_type=std_logic lab=E1R}
C {lab_pin.sym} 460 900 0 0 {name=l64 sig_type=std_logic lab=DR1}
T {toggle of half-pump 1, rising} 340 960 0 0 0.15 0.15 {}
C {sky130_stdcells/dfxtp_1.sym} 800 900 0 0 {name=XQR1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 710 890 0 0 {name=l65 sig_type=std_logic lab=CLKG}
C {lab_pin.sym} 710 910 0 0 {name=l66 sig_type=std_logic lab=DR1}
C {lab_pin.sym} 890 890 0 0 {name=l67 sig_type=std_logic lab=QR1}
T {rising half of the second toggle} 740 960 0 0 0.15 0.15 {}
C {sky130_stdcells/xor2_1.sym} 1200 900 0 0 {name=XT1F VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1140 880 0 0 {name=l68 sig_type=std_logic lab=QF1}
C {lab_pin.sym} 1140 920 0 0 {name=l69 sig_type=std_logic lab=E1F}
C {lab_pin.sym} 1260 900 0 0 {name=l70 sig_type=std_logic lab=DF1}
T {toggle of half-pump 1, falling} 1140 960 0 0 0.15 0.15 {}
C {sky130_stdcells/dfxtp_1.sym} 1600 900 0 0 {name=XQF1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1510 890 0 0 {name=l71 sig_type=std_logic lab=CLKN}
C {lab_pin.sym} 1510 910 0 0 {name=l72 sig_type=std_logic lab=DF1}
C {lab_pin.sym} 1690 890 0 0 {name=l73 sig_type=std_logic lab=QF1}
T {falling half of the second toggle} 1540 960 0 0 0.15 0.15 {}
C {sky130_stdcells/xor2_1.sym} 2000 900 0 0 {name=XP1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1940 880 0 0 {name=l74 sig_type=std_logic lab=QR1}
C {lab_pin.sym} 1940 920 0 0 {name=l75 sig_type=std_logic lab=QF1}
C {lab_pin.sym} 2060 900 0 0 {name=l76 sig_type=std_logic lab=P1}
T {phase of half-pump 1} 1940 960 0 0 0.15 0.15 {}
C {capa.sym} 0 1200 0 0 {name=CWP0 value=10f}
C {lab_pin.sym} 0 1170 0 0 {name=l77 sig_type=std_logic lab=P0}
C {lab_pin.sym} 0 1230 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {estimated wiring to three drivers} -60 1260 0 0 0.15 0.15 {}
C {capa.sym} 400 1200 0 0 {name=CWP1 value=10f}
C {lab_pin.sym} 400 1170 0 0 {name=l79 sig_type=std_logic lab=P1}
C {lab_pin.sym} 400 1230 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {estimated wiring to three drivers} 340 1260 0 0 0.15 0.15 {}
