v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {divider} 0 -200 0 0 0.4 0.4 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=VOUT}
C {opin.sym} -200 40 0 0 {name=p2 lab=FB}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 0 0 0 {name=RU1 model=res_xhigh_po_1p41 L=135}
C {lab_pin.sym} 0 30 0 0 {name=l1 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 0 -30 0 0 {name=l2 sig_type=std_logic lab=up18}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {200 kohm unit, 1.41 um wide for a 0.1% ratio sigma, 19 of 25 above FB} -60 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 400 0 0 0 {name=RU2 model=res_xhigh_po_1p41 L=135}
C {lab_pin.sym} 400 30 0 0 {name=l4 sig_type=std_logic lab=up18}
C {lab_pin.sym} 400 -30 0 0 {name=l5 sig_type=std_logic lab=up17}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {same unit} 340 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 800 0 0 0 {name=RU3 model=res_xhigh_po_1p41 L=135}
C {lab_pin.sym} 800 30 0 0 {name=l7 sig_type=std_logic lab=up17}
C {lab_pin.sym} 800 -30 0 0 {name=l8 sig_type=std_logic lab=up16}
C {lab_pin.sym} 780 0 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {same unit} 740 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1200 0 0 0 {name=RU4 model=res_xhigh_po_1p41 L=135}
C {lab_pin.sym} 1200 30 0 0 {name=l10 sig_type=std_logic lab=up16}
C {lab_pin.sym} 1200 -30 0 0 {name=l11 sig_type=std_logic lab=up15}
C {lab_pin.sym} 1180 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {same unit} 1140 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1600 0 0 0 {name=RU5 model=res_xhigh_po_1p41 L=135}
C {lab_pin.sym} 1600 30 0 0 {name=l13 sig_type=std_logic lab=up15}
C {lab_pin.sym} 1600 -30 0 0 {name=l14 sig_type=std_logic lab=up14}
C {lab_pin.sym} 1580 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {same unit} 1540 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2000 0 0 0 {name=RU6 model=res_xhigh_po_1p41 L=135}
C {lab_pin.sym} 2000 30 0 0 {name=l16 sig_type=std_logic lab=up14}
C {lab_pin.sym} 2000 -30 0 0 {name=l17 sig_type=std_logic lab=up13}
C {lab_pin.sym} 1980 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {same unit} 1940 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 300 0 0 {name=RU7 model=res_xhigh_po_1p41 L=135}
C {lab_pin.sym} 0 330 0 0 {name=l19 sig_type=std_logic lab=up13}
C {lab_pin.sym} 0 270 0 0 {name=l20 sig_type=std_logic lab=up12}
C {lab_pin.sym} -20 300 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {same unit} -60 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 400 300 0 0 {name=RU8 model=res_xhigh_po_1p41 L=135}
C {lab_pin.sym} 400 330 0 0 {name=l22 sig_type=std_logic lab=up12}
C {lab_pin.sym} 400 270 0 0 {name=l23 sig_type=std_logic lab=up11}
C {lab_pin.sym} 380 300 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {same unit} 340 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 800 300 0 0 {name=RU9 model=res_xhigh_po_1p41 L=135}
C {lab_pin.sym} 800 330 0 0 {name=l25 sig_type=std_logic lab=up11}
C {lab_pin.sym} 800 270 0 0 {name=l26 sig_type=std_logic lab=up10}
C {lab_pin.sym} 780 300 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {same unit} 740 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1200 300 0 0 {name=RU10 model=res_xhigh_po_1p41 L=135}
C {lab_pin.sym} 1200 330 0 0 {name=l28 sig_type=std_logic lab=up10}
C {lab_pin.sym} 1200 270 0 0 {name=l29 sig_type=std_logic lab=up9}
C {lab_pin.sym} 1180 300 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {same unit} 1140 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1600 300 0 0 {name=RU11 model=res_xhigh_po_1p41 L=135}
C {lab_pin.sym} 1600 330 0 0 {name=l31 sig_type=std_logic lab=up9}
C {lab_pin.sym} 1600 270 0 0 {name=l32 sig_type=std_logic lab=up8}
C {lab_pin.sym} 1580 300 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {same unit} 1540 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2000 300 0 0 {name=RU12 model=res_xhigh_po_1p41 L=135}
C {lab_pin.sym} 2000 330 0 0 {name=l34 sig_type=std_logic lab=up8}
C {lab_pin.sym} 2000 270 0 0 {name=l35 sig_type=std_logic lab=up7}
C {lab_pin.sym} 1980 300 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {same unit} 1940 360 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 600 0 0 {name=RU13 model=res_xhigh_po_1p41 L=135}
C {lab_pin.sym} 0 630 0 0 {name=l37 sig_type=std_logic lab=up7}
C {lab_pin.sym} 0 570 0 0 {name=l38 sig_type=std_logic lab=up6}
C {lab_pin.sym} -20 600 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {same unit} -60 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 400 600 0 0 {name=RU14 model=res_xhigh_po_1p41 L=135}
C {lab_pin.sym} 400 630 0 0 {name=l40 sig_type=std_logic lab=up6}
C {lab_pin.sym} 400 570 0 0 {name=l41 sig_type=std_logic lab=up5}
C {lab_pin.sym} 380 600 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {same unit} 340 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 800 600 0 0 {name=RU15 model=res_xhigh_po_1p41 L=135}
C {lab_pin.sym} 800 630 0 0 {name=l43 sig_type=std_logic lab=up5}
C {lab_pin.sym} 800 570 0 0 {name=l44 sig_type=std_logic lab=up4}
C {lab_pin.sym} 780 600 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {same unit} 740 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1200 600 0 0 {name=RU16 model=res_xhigh_po_1p41 L=135}
C {lab_pin.sym} 1200 630 0 0 {name=l46 sig_type=std_logic lab=up4}
C {lab_pin.sym} 1200 570 0 0 {name=l47 sig_type=std_logic lab=up3}
C {lab_pin.sym} 1180 600 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {same unit} 1140 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1600 600 0 0 {name=RU17 model=res_xhigh_po_1p41 L=135}
C {lab_pin.sym} 1600 630 0 0 {name=l49 sig_type=std_logic lab=up3}
C {lab_pin.sym} 1600 570 0 0 {name=l50 sig_type=std_logic lab=up2}
C {lab_pin.sym} 1580 600 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {same unit} 1540 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2000 600 0 0 {name=RU18 model=res_xhigh_po_1p41 L=135}
C {lab_pin.sym} 2000 630 0 0 {name=l52 sig_type=std_logic lab=up2}
C {lab_pin.sym} 2000 570 0 0 {name=l53 sig_type=std_logic lab=up1}
C {lab_pin.sym} 1980 600 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {same unit} 1940 660 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 900 0 0 {name=RU19 model=res_xhigh_po_1p41 L=135}
C {lab_pin.sym} 0 930 0 0 {name=l55 sig_type=std_logic lab=up1}
C {lab_pin.sym} 0 870 0 0 {name=l56 sig_type=std_logic lab=FB}
C {lab_pin.sym} -20 900 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {same unit} -60 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 400 900 0 0 {name=RL1 model=res_xhigh_po_1p41 L=135}
C {lab_pin.sym} 400 930 0 0 {name=l58 sig_type=std_logic lab=FB}
C {lab_pin.sym} 400 870 0 0 {name=l59 sig_type=std_logic lab=lo5}
C {lab_pin.sym} 380 900 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {same unit, 6 of 25 below FB for FB = 0.24 x VOUT} 340 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 800 900 0 0 {name=RL2 model=res_xhigh_po_1p41 L=135}
C {lab_pin.sym} 800 930 0 0 {name=l61 sig_type=std_logic lab=lo5}
C {lab_pin.sym} 800 870 0 0 {name=l62 sig_type=std_logic lab=lo4}
C {lab_pin.sym} 780 900 0 0 {name=l63 sig_type=std_logic lab=VSS}
T {same unit} 740 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1200 900 0 0 {name=RL3 model=res_xhigh_po_1p41 L=135}
C {lab_pin.sym} 1200 930 0 0 {name=l64 sig_type=std_logic lab=lo4}
C {lab_pin.sym} 1200 870 0 0 {name=l65 sig_type=std_logic lab=lo3}
C {lab_pin.sym} 1180 900 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {same unit} 1140 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1600 900 0 0 {name=RL4 model=res_xhigh_po_1p41 L=135}
C {lab_pin.sym} 1600 930 0 0 {name=l67 sig_type=std_logic lab=lo3}
C {lab_pin.sym} 1600 870 0 0 {name=l68 sig_type=std_logic lab=lo2}
C {lab_pin.sym} 1580 900 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {same unit} 1540 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2000 900 0 0 {name=RL5 model=res_xhigh_po_1p41 L=135}
C {lab_pin.sym} 2000 930 0 0 {name=l70 sig_type=std_logic lab=lo2}
C {lab_pin.sym} 2000 870 0 0 {name=l71 sig_type=std_logic lab=lo1}
C {lab_pin.sym} 1980 900 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {same unit} 1940 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 1200 0 0 {name=RL6 model=res_xhigh_po_1p41 L=135}
C {lab_pin.sym} 0 1230 0 0 {name=l73 sig_type=std_logic lab=lo1}
C {lab_pin.sym} 0 1170 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1200 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {same unit} -60 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=CU1 model=cap_mim_m3_1 W=31.5 L=31.5}
C {lab_pin.sym} 400 1170 0 0 {name=l76 sig_type=std_logic lab=FB}
C {lab_pin.sym} 400 1230 0 0 {name=l77 sig_type=std_logic lab=VOUT}
T {2 pF unit, two of them swamp the 0.5 pF that the units have to substrate, top plate on FB} 340 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1200 0 0 {name=CU2 model=cap_mim_m3_1 W=31.5 L=31.5}
C {lab_pin.sym} 800 1170 0 0 {name=l78 sig_type=std_logic lab=FB}
C {lab_pin.sym} 800 1230 0 0 {name=l79 sig_type=std_logic lab=VOUT}
T {same unit} 740 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=CL1 model=cap_mim_m3_1 W=31.5 L=31.5}
C {lab_pin.sym} 1200 1170 0 0 {name=l80 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1200 1230 0 0 {name=l81 sig_type=std_logic lab=VSS}
T {same unit, six for exactly 3 x the upper capacitor at every corner} 1140 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1200 0 0 {name=CL2 model=cap_mim_m3_1 W=31.5 L=31.5}
C {lab_pin.sym} 1600 1170 0 0 {name=l82 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1600 1230 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {same unit} 1540 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1200 0 0 {name=CL3 model=cap_mim_m3_1 W=31.5 L=31.5}
C {lab_pin.sym} 2000 1170 0 0 {name=l84 sig_type=std_logic lab=FB}
C {lab_pin.sym} 2000 1230 0 0 {name=l85 sig_type=std_logic lab=VSS}
T {same unit} 1940 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=CL4 model=cap_mim_m3_1 W=31.5 L=31.5}
C {lab_pin.sym} 0 1470 0 0 {name=l86 sig_type=std_logic lab=FB}
C {lab_pin.sym} 0 1530 0 0 {name=l87 sig_type=std_logic lab=VSS}
T {same unit} -60 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1500 0 0 {name=CL5 model=cap_mim_m3_1 W=31.5 L=31.5}
C {lab_pin.sym} 400 1470 0 0 {name=l88 sig_type=std_logic lab=FB}
C {lab_pin.sym} 400 1530 0 0 {name=l89 sig_type=std_logic lab=VSS}
T {same unit} 340 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1500 0 0 {name=CL6 model=cap_mim_m3_1 W=31.5 L=31.5}
C {lab_pin.sym} 800 1470 0 0 {name=l90 sig_type=std_logic lab=FB}
C {lab_pin.sym} 800 1530 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {same unit} 740 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1500 0 0 {name=CLT model=cap_mim_m3_1 W=9.1 L=9.1}
C {lab_pin.sym} 1200 1470 0 0 {name=l92 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1200 1530 0 0 {name=l93 sig_type=std_logic lab=VSS}
T {about 0.17 pF, trimmed with the comparator input on FB so that the MIM ratio cancels the units' substrate charge after a ramp} 1140 1560 0 0 0.15 0.15 {}
C {capa.sym} 1600 1500 0 0 {name=CWCU value=35f}
C {lab_pin.sym} 1600 1470 0 0 {name=l94 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1600 1530 0 0 {name=l95 sig_type=std_logic lab=VSS}
T {estimated wire load, met3 bottom plates of CU1 and CU2 to substrate} 1540 1560 0 0 0.15 0.15 {}
