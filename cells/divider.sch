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
C {ipin.sym} -200 80 0 0 {name=p3 lab=LOW}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 160 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 0 0 0 {name=RU1 model=res_xhigh_po_1p41 L=135}
C {lab_pin.sym} 0 30 0 0 {name=l1 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 0 -30 0 0 {name=l2 sig_type=std_logic lab=up18}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {200 kohm unit, 1.41 um wide for a 0.1% ratio sigma, one fixed chain for both ranges} -60 60 0 0 0.15 0.15 {}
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
T {same unit, up3 has 9 of 25 below it, 0.36 x VOUT for 3.333 V} 1140 660 0 0 0.15 0.15 {}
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
C {lab_pin.sym} 0 870 0 0 {name=l56 sig_type=std_logic lab=tap6}
C {lab_pin.sym} -20 900 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {same unit} -60 960 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 400 900 0 0 {name=RL1 model=res_xhigh_po_1p41 L=135}
C {lab_pin.sym} 400 930 0 0 {name=l58 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 400 870 0 0 {name=l59 sig_type=std_logic lab=lo5}
C {lab_pin.sym} 380 900 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {same unit, tap6 has 6 of 25 below it, 0.24 x VOUT for 5.0 V} 340 960 0 0 0.15 0.15 {}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=CT1 model=cap_mim_m3_1 W=20 L=20}
C {lab_pin.sym} 400 1170 0 0 {name=l95 sig_type=std_logic lab=up3}
C {lab_pin.sym} 400 1230 0 0 {name=l96 sig_type=std_logic lab=VOUT}
T {0.81 pF unit, 3 across the 16 units above up3, same R times C in every section, top plate on up3} 340 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1200 0 0 {name=CT2 model=cap_mim_m3_1 W=20 L=20}
C {lab_pin.sym} 800 1170 0 0 {name=l97 sig_type=std_logic lab=up3}
C {lab_pin.sym} 800 1230 0 0 {name=l98 sig_type=std_logic lab=VOUT}
T {same unit} 740 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=CT3 model=cap_mim_m3_1 W=20 L=20}
C {lab_pin.sym} 1200 1170 0 0 {name=l99 sig_type=std_logic lab=up3}
C {lab_pin.sym} 1200 1230 0 0 {name=l100 sig_type=std_logic lab=VOUT}
T {same unit} 1140 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1200 0 0 {name=CM1 model=cap_mim_m3_1 W=20 L=20}
C {lab_pin.sym} 1600 1170 0 0 {name=l101 sig_type=std_logic lab=up3}
C {lab_pin.sym} 1600 1230 0 0 {name=l102 sig_type=std_logic lab=tap6}
T {same unit, 14 across the 3 units between the taps, where 16 would match without substrate charge} 1540 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1200 0 0 {name=CM2 model=cap_mim_m3_1 W=20 L=20}
C {lab_pin.sym} 2000 1170 0 0 {name=l103 sig_type=std_logic lab=up3}
C {lab_pin.sym} 2000 1230 0 0 {name=l104 sig_type=std_logic lab=tap6}
T {same unit} 1940 1260 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=CM3 model=cap_mim_m3_1 W=20 L=20}
C {lab_pin.sym} 0 1470 0 0 {name=l105 sig_type=std_logic lab=up3}
C {lab_pin.sym} 0 1530 0 0 {name=l106 sig_type=std_logic lab=tap6}
T {same unit} -60 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1500 0 0 {name=CM4 model=cap_mim_m3_1 W=20 L=20}
C {lab_pin.sym} 400 1470 0 0 {name=l107 sig_type=std_logic lab=up3}
C {lab_pin.sym} 400 1530 0 0 {name=l108 sig_type=std_logic lab=tap6}
T {same unit} 340 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1500 0 0 {name=CM5 model=cap_mim_m3_1 W=20 L=20}
C {lab_pin.sym} 800 1470 0 0 {name=l109 sig_type=std_logic lab=up3}
C {lab_pin.sym} 800 1530 0 0 {name=l110 sig_type=std_logic lab=tap6}
T {same unit} 740 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1500 0 0 {name=CM6 model=cap_mim_m3_1 W=20 L=20}
C {lab_pin.sym} 1200 1470 0 0 {name=l111 sig_type=std_logic lab=up3}
C {lab_pin.sym} 1200 1530 0 0 {name=l112 sig_type=std_logic lab=tap6}
T {same unit} 1140 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1500 0 0 {name=CM7 model=cap_mim_m3_1 W=20 L=20}
C {lab_pin.sym} 1600 1470 0 0 {name=l113 sig_type=std_logic lab=up3}
C {lab_pin.sym} 1600 1530 0 0 {name=l114 sig_type=std_logic lab=tap6}
T {same unit} 1540 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1500 0 0 {name=CM8 model=cap_mim_m3_1 W=20 L=20}
C {lab_pin.sym} 2000 1470 0 0 {name=l115 sig_type=std_logic lab=up3}
C {lab_pin.sym} 2000 1530 0 0 {name=l116 sig_type=std_logic lab=tap6}
T {same unit} 1940 1560 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=CM9 model=cap_mim_m3_1 W=20 L=20}
C {lab_pin.sym} 0 1770 0 0 {name=l117 sig_type=std_logic lab=up3}
C {lab_pin.sym} 0 1830 0 0 {name=l118 sig_type=std_logic lab=tap6}
T {same unit} -60 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1800 0 0 {name=CM10 model=cap_mim_m3_1 W=20 L=20}
C {lab_pin.sym} 400 1770 0 0 {name=l119 sig_type=std_logic lab=up3}
C {lab_pin.sym} 400 1830 0 0 {name=l120 sig_type=std_logic lab=tap6}
T {same unit} 340 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1800 0 0 {name=CM11 model=cap_mim_m3_1 W=20 L=20}
C {lab_pin.sym} 800 1770 0 0 {name=l121 sig_type=std_logic lab=up3}
C {lab_pin.sym} 800 1830 0 0 {name=l122 sig_type=std_logic lab=tap6}
T {same unit} 740 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1800 0 0 {name=CM12 model=cap_mim_m3_1 W=20 L=20}
C {lab_pin.sym} 1200 1770 0 0 {name=l123 sig_type=std_logic lab=up3}
C {lab_pin.sym} 1200 1830 0 0 {name=l124 sig_type=std_logic lab=tap6}
T {same unit} 1140 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1800 0 0 {name=CM13 model=cap_mim_m3_1 W=20 L=20}
C {lab_pin.sym} 1600 1770 0 0 {name=l125 sig_type=std_logic lab=up3}
C {lab_pin.sym} 1600 1830 0 0 {name=l126 sig_type=std_logic lab=tap6}
T {same unit} 1540 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1800 0 0 {name=CM14 model=cap_mim_m3_1 W=20 L=20}
C {lab_pin.sym} 2000 1770 0 0 {name=l127 sig_type=std_logic lab=up3}
C {lab_pin.sym} 2000 1830 0 0 {name=l128 sig_type=std_logic lab=tap6}
T {same unit} 1940 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2100 0 0 {name=CMT model=cap_mim_m3_1 W=14.7 L=14.7}
C {lab_pin.sym} 0 2070 0 0 {name=l129 sig_type=std_logic lab=up3}
C {lab_pin.sym} 0 2130 0 0 {name=l130 sig_type=std_logic lab=tap6}
T {0.44 pF, trimmed with the comparator on up3 so that FB is flat after the 3.3 V ramp} -60 2160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2100 0 0 {name=CB1 model=cap_mim_m3_1 W=20 L=20}
C {lab_pin.sym} 400 2070 0 0 {name=l131 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 400 2130 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {same unit, 7 across the 6 units below tap6, where 8 would match without substrate charge} 340 2160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2100 0 0 {name=CB2 model=cap_mim_m3_1 W=20 L=20}
C {lab_pin.sym} 800 2070 0 0 {name=l133 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 800 2130 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {same unit} 740 2160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2100 0 0 {name=CB3 model=cap_mim_m3_1 W=20 L=20}
C {lab_pin.sym} 1200 2070 0 0 {name=l135 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 1200 2130 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {same unit} 1140 2160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 2100 0 0 {name=CB4 model=cap_mim_m3_1 W=20 L=20}
C {lab_pin.sym} 1600 2070 0 0 {name=l137 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 1600 2130 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {same unit} 1540 2160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2100 0 0 {name=CB5 model=cap_mim_m3_1 W=20 L=20}
C {lab_pin.sym} 2000 2070 0 0 {name=l139 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 2000 2130 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {same unit} 1940 2160 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2400 0 0 {name=CB6 model=cap_mim_m3_1 W=20 L=20}
C {lab_pin.sym} 0 2370 0 0 {name=l141 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 0 2430 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {same unit} -60 2460 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2400 0 0 {name=CB7 model=cap_mim_m3_1 W=20 L=20}
C {lab_pin.sym} 400 2370 0 0 {name=l143 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 400 2430 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {same unit} 340 2460 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2400 0 0 {name=CBT model=cap_mim_m3_1 W=5.4 L=5.4}
C {lab_pin.sym} 800 2370 0 0 {name=l145 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 800 2430 0 0 {name=l146 sig_type=std_logic lab=VSS}
T {62 fF, trimmed with the comparator on tap6 so that FB is flat after the 5.0 V ramp} 740 2460 0 0 0.15 0.15 {}
C {capa.sym} 1200 2400 0 0 {name=CWT value=30f}
C {lab_pin.sym} 1200 2370 0 0 {name=l147 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1200 2430 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {estimated wire load, met3 bottom plates of CT1 to CT3 to substrate} 1140 2460 0 0 0.15 0.15 {}
C {capa.sym} 1600 2400 0 0 {name=CWM value=145f}
C {lab_pin.sym} 1600 2370 0 0 {name=l149 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 1600 2430 0 0 {name=l150 sig_type=std_logic lab=VSS}
T {estimated wire load, met3 bottom plates of CM1 to CM14 and CMT to substrate, part of the trim} 1540 2460 0 0 0.15 0.15 {}
T {tap selector} 0 2880 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 3000 0 0 {name=MS6 model=nfet_g5v0d10v5 W=4 L=0.5}
C {lab_pin.sym} 20 2970 0 0 {name=l151 sig_type=std_logic lab=FB}
C {lab_pin.sym} 20 3030 0 0 {name=l152 sig_type=std_logic lab=tap6}
C {lab_pin.sym} -20 3000 0 0 {name=l153 sig_type=std_logic lab=gate6}
C {lab_pin.sym} 20 3000 0 0 {name=l154 sig_type=std_logic lab=VSS}
T {485 ohm with its gate at 4.85 V at ss_cold, about 0.1 ns with the comparator input} -60 3060 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 3000 0 0 {name=MS9 model=nfet_g5v0d10v5 W=4 L=0.5}
C {lab_pin.sym} 420 2970 0 0 {name=l155 sig_type=std_logic lab=FB}
C {lab_pin.sym} 420 3030 0 0 {name=l156 sig_type=std_logic lab=up3}
C {lab_pin.sym} 380 3000 0 0 {name=l157 sig_type=std_logic lab=gate9}
C {lab_pin.sym} 420 3000 0 0 {name=l158 sig_type=std_logic lab=VSS}
T {897 ohm with its gate at 3.2 V at ss_cold, about 0.1 ns with the comparator input} 340 3060 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 3000 0 0 {name=MHOLD model=nfet_g5v0d10v5 W=0.42 L=1}
C {lab_pin.sym} 820 2970 0 0 {name=l159 sig_type=std_logic lab=FB}
C {lab_pin.sym} 820 3030 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 3000 0 0 {name=l161 sig_type=std_logic lab=hold}
C {lab_pin.sym} 820 3000 0 0 {name=l162 sig_type=std_logic lab=VSS}
T {holds FB at VSS while VOUT is below about 1 V, minimum size, off in regulation} 740 3060 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 3000 0 0 {name=MHP model=pfet_g5v0d10v5 W=0.42 L=4}
C {lab_pin.sym} 1220 2970 0 0 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 3030 0 0 {name=l164 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1180 3000 0 0 {name=l165 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1220 3000 0 0 {name=l166 sig_type=std_logic lab=VDD}
T {weak, so the hold lets go as soon as MHN conducts, and off in regulation with its gate above VDD} 1140 3060 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 3000 0 0 {name=MHN model=nfet_g5v0d10v5 W=2 L=0.5}
C {lab_pin.sym} 1620 2970 0 0 {name=l167 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1620 3030 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 3000 0 0 {name=l169 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 1620 3000 0 0 {name=l170 sig_type=std_logic lab=VSS}
T {lets go at about one threshold of VOUT, before a switch with its source on a tap can conduct, in every corner} 1540 3060 0 0 0.15 0.15 {}
T {level shifter on VOUT} 0 3180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3300 0 0 {name=MP6 model=pfet_g5v0d10v5 W=0.42 L=1}
C {lab_pin.sym} 20 3270 0 0 {name=l171 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 20 3330 0 0 {name=l172 sig_type=std_logic lab=gate6}
C {lab_pin.sym} -20 3300 0 0 {name=l173 sig_type=std_logic lab=gate9}
C {lab_pin.sym} 20 3300 0 0 {name=l174 sig_type=std_logic lab=VOUT}
T {weak, so a 1.62 V pull-down flips the pair at VOUT = 5.3 V within 10 ns at ss_cold} -60 3360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 3300 0 0 {name=MP9 model=pfet_g5v0d10v5 W=0.42 L=1}
C {lab_pin.sym} 420 3270 0 0 {name=l175 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 420 3330 0 0 {name=l176 sig_type=std_logic lab=gate9}
C {lab_pin.sym} 380 3300 0 0 {name=l177 sig_type=std_logic lab=gate6}
C {lab_pin.sym} 420 3300 0 0 {name=l178 sig_type=std_logic lab=VOUT}
T {same as MP6} 340 3360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 3300 0 0 {name=MN6 model=nfet_g5v0d10v5 W=1 L=0.5}
C {lab_pin.sym} 820 3270 0 0 {name=l179 sig_type=std_logic lab=gate6}
C {lab_pin.sym} 820 3330 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 3300 0 0 {name=l181 sig_type=std_logic lab=LOW}
C {lab_pin.sym} 820 3300 0 0 {name=l182 sig_type=std_logic lab=VSS}
T {drain sees VOUT, gate only VDD} 740 3360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 3300 0 0 {name=MN9 model=nfet_g5v0d10v5 W=1 L=0.5}
C {lab_pin.sym} 1220 3270 0 0 {name=l183 sig_type=std_logic lab=gate9}
C {lab_pin.sym} 1220 3330 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 3300 0 0 {name=l185 sig_type=std_logic lab=lowb}
C {lab_pin.sym} 1220 3300 0 0 {name=l186 sig_type=std_logic lab=VSS}
T {same as MN6} 1140 3360 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 3300 0 0 {name=MIP model=pfet_01v8_hvt W=0.42 L=0.15}
C {lab_pin.sym} 1620 3270 0 0 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 3330 0 0 {name=l188 sig_type=std_logic lab=lowb}
C {lab_pin.sym} 1580 3300 0 0 {name=l189 sig_type=std_logic lab=LOW}
C {lab_pin.sym} 1620 3300 0 0 {name=l190 sig_type=std_logic lab=VDD}
T {minimum size, hvt for power-down leakage, its drain stays below VDD} 1540 3360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3300 0 0 {name=MIN model=nfet_01v8 W=0.42 L=0.15}
C {lab_pin.sym} 2020 3270 0 0 {name=l191 sig_type=std_logic lab=lowb}
C {lab_pin.sym} 2020 3330 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 3300 0 0 {name=l193 sig_type=std_logic lab=LOW}
C {lab_pin.sym} 2020 3300 0 0 {name=l194 sig_type=std_logic lab=VSS}
T {minimum size} 1940 3360 0 0 0.15 0.15 {}
