v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vss}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=p}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=n}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=bw0}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=bw1}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=bw2}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=bw3}
T {fixed part} -60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=C1 model=cap_cmim w=32.2e-6 l=32.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l8 lab=p}
C {lab_pin.sym} 0 290 0 0 {name=l9 lab=vss}
T {code-0 capacitance less the node's own} -40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 160 260 0 0 {name=C2 model=cap_cmim w=32.2e-6 l=32.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 230 0 0 {name=l10 lab=n}
C {lab_pin.sym} 160 290 0 0 {name=l11 lab=vss}
T {Each side has its own grounded bank, so the bank adds the same capacitance to differential and common mode.} 340 150 0 0 0.2 0.2 {}
T {bit 0, side p} -60 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=C3 model=cap_cmim w=26.55e-6 l=26.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l12 lab=p}
C {lab_pin.sym} 0 550 0 0 {name=l13 lab=bp0_0}
T {1.06 pF unit, bottom plate switched} -40 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 520 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 490 0 1 {name=l14 lab=bp0_0}
C {lab_pin.sym} 140 520 0 0 {name=l15 lab=bw0}
C {lab_pin.sym} 180 550 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 180 520 0 1 {name=l17 lab=vss}
T {one switch a unit keeps R C equal over the bits} 120 565 0 0 0.2 0.2 {}
T {bit 1, side p} -60 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=C4 model=cap_cmim w=26.55e-6 l=26.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l18 lab=p}
C {lab_pin.sym} 0 810 0 0 {name=l19 lab=bp1_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 780 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 750 0 1 {name=l20 lab=bp1_0}
C {lab_pin.sym} 140 780 0 0 {name=l21 lab=bw1}
C {lab_pin.sym} 180 810 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 180 780 0 1 {name=l23 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 320 780 0 0 {name=C5 model=cap_cmim w=26.55e-6 l=26.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 750 0 0 {name=l24 lab=p}
C {lab_pin.sym} 320 810 0 0 {name=l25 lab=bp1_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 780 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 750 0 1 {name=l26 lab=bp1_1}
C {lab_pin.sym} 460 780 0 0 {name=l27 lab=bw1}
C {lab_pin.sym} 500 810 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 500 780 0 1 {name=l29 lab=vss}
T {bit 2, side p} -60 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1040 0 0 {name=C6 model=cap_cmim w=26.55e-6 l=26.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l30 lab=p}
C {lab_pin.sym} 0 1070 0 0 {name=l31 lab=bp2_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1040 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1010 0 1 {name=l32 lab=bp2_0}
C {lab_pin.sym} 140 1040 0 0 {name=l33 lab=bw2}
C {lab_pin.sym} 180 1070 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 180 1040 0 1 {name=l35 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 320 1040 0 0 {name=C7 model=cap_cmim w=26.55e-6 l=26.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1010 0 0 {name=l36 lab=p}
C {lab_pin.sym} 320 1070 0 0 {name=l37 lab=bp2_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1040 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1010 0 1 {name=l38 lab=bp2_1}
C {lab_pin.sym} 460 1040 0 0 {name=l39 lab=bw2}
C {lab_pin.sym} 500 1070 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 500 1040 0 1 {name=l41 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 640 1040 0 0 {name=C8 model=cap_cmim w=26.55e-6 l=26.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 1010 0 0 {name=l42 lab=p}
C {lab_pin.sym} 640 1070 0 0 {name=l43 lab=bp2_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1040 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1010 0 1 {name=l44 lab=bp2_2}
C {lab_pin.sym} 780 1040 0 0 {name=l45 lab=bw2}
C {lab_pin.sym} 820 1070 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 820 1040 0 1 {name=l47 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 1040 0 0 {name=C9 model=cap_cmim w=26.55e-6 l=26.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1010 0 0 {name=l48 lab=p}
C {lab_pin.sym} 960 1070 0 0 {name=l49 lab=bp2_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1040 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1010 0 1 {name=l50 lab=bp2_3}
C {lab_pin.sym} 1100 1040 0 0 {name=l51 lab=bw2}
C {lab_pin.sym} 1140 1070 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 1140 1040 0 1 {name=l53 lab=vss}
T {bit 3, side p} -60 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=C10 model=cap_cmim w=26.55e-6 l=26.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l54 lab=p}
C {lab_pin.sym} 0 1330 0 0 {name=l55 lab=bp3_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1300 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1270 0 1 {name=l56 lab=bp3_0}
C {lab_pin.sym} 140 1300 0 0 {name=l57 lab=bw3}
C {lab_pin.sym} 180 1330 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 180 1300 0 1 {name=l59 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 320 1300 0 0 {name=C11 model=cap_cmim w=26.55e-6 l=26.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1270 0 0 {name=l60 lab=p}
C {lab_pin.sym} 320 1330 0 0 {name=l61 lab=bp3_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1300 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1270 0 1 {name=l62 lab=bp3_1}
C {lab_pin.sym} 460 1300 0 0 {name=l63 lab=bw3}
C {lab_pin.sym} 500 1330 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 500 1300 0 1 {name=l65 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 640 1300 0 0 {name=C12 model=cap_cmim w=26.55e-6 l=26.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 1270 0 0 {name=l66 lab=p}
C {lab_pin.sym} 640 1330 0 0 {name=l67 lab=bp3_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l68 lab=bp3_2}
C {lab_pin.sym} 780 1300 0 0 {name=l69 lab=bw3}
C {lab_pin.sym} 820 1330 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 820 1300 0 1 {name=l71 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 1300 0 0 {name=C13 model=cap_cmim w=26.55e-6 l=26.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1270 0 0 {name=l72 lab=p}
C {lab_pin.sym} 960 1330 0 0 {name=l73 lab=bp3_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1300 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 1270 0 1 {name=l74 lab=bp3_3}
C {lab_pin.sym} 1100 1300 0 0 {name=l75 lab=bw3}
C {lab_pin.sym} 1140 1330 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 1140 1300 0 1 {name=l77 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1280 1300 0 0 {name=C14 model=cap_cmim w=26.55e-6 l=26.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 0 {name=l78 lab=p}
C {lab_pin.sym} 1280 1330 0 0 {name=l79 lab=bp3_4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1300 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1270 0 1 {name=l80 lab=bp3_4}
C {lab_pin.sym} 1420 1300 0 0 {name=l81 lab=bw3}
C {lab_pin.sym} 1460 1330 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1460 1300 0 1 {name=l83 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 1300 0 0 {name=C15 model=cap_cmim w=26.55e-6 l=26.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1270 0 0 {name=l84 lab=p}
C {lab_pin.sym} 1600 1330 0 0 {name=l85 lab=bp3_5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1300 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1270 0 1 {name=l86 lab=bp3_5}
C {lab_pin.sym} 1740 1300 0 0 {name=l87 lab=bw3}
C {lab_pin.sym} 1780 1330 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 1780 1300 0 1 {name=l89 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1920 1300 0 0 {name=C16 model=cap_cmim w=26.55e-6 l=26.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 1270 0 0 {name=l90 lab=p}
C {lab_pin.sym} 1920 1330 0 0 {name=l91 lab=bp3_6}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1300 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1270 0 1 {name=l92 lab=bp3_6}
C {lab_pin.sym} 2060 1300 0 0 {name=l93 lab=bw3}
C {lab_pin.sym} 2100 1330 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 2100 1300 0 1 {name=l95 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2240 1300 0 0 {name=C17 model=cap_cmim w=26.55e-6 l=26.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 1270 0 0 {name=l96 lab=p}
C {lab_pin.sym} 2240 1330 0 0 {name=l97 lab=bp3_7}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1300 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1270 0 1 {name=l98 lab=bp3_7}
C {lab_pin.sym} 2380 1300 0 0 {name=l99 lab=bw3}
C {lab_pin.sym} 2420 1330 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 2420 1300 0 1 {name=l101 lab=vss}
T {bit 0, side n} -60 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1760 0 0 {name=C18 model=cap_cmim w=26.55e-6 l=26.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1730 0 0 {name=l102 lab=n}
C {lab_pin.sym} 0 1790 0 0 {name=l103 lab=bn0_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1760 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1730 0 1 {name=l104 lab=bn0_0}
C {lab_pin.sym} 140 1760 0 0 {name=l105 lab=bw0}
C {lab_pin.sym} 180 1790 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 180 1760 0 1 {name=l107 lab=vss}
T {bit 1, side n} -60 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2020 0 0 {name=C19 model=cap_cmim w=26.55e-6 l=26.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1990 0 0 {name=l108 lab=n}
C {lab_pin.sym} 0 2050 0 0 {name=l109 lab=bn1_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 2020 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1990 0 1 {name=l110 lab=bn1_0}
C {lab_pin.sym} 140 2020 0 0 {name=l111 lab=bw1}
C {lab_pin.sym} 180 2050 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 180 2020 0 1 {name=l113 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 320 2020 0 0 {name=C20 model=cap_cmim w=26.55e-6 l=26.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1990 0 0 {name=l114 lab=n}
C {lab_pin.sym} 320 2050 0 0 {name=l115 lab=bn1_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2020 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1990 0 1 {name=l116 lab=bn1_1}
C {lab_pin.sym} 460 2020 0 0 {name=l117 lab=bw1}
C {lab_pin.sym} 500 2050 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 500 2020 0 1 {name=l119 lab=vss}
T {bit 2, side n} -60 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2280 0 0 {name=C21 model=cap_cmim w=26.55e-6 l=26.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2250 0 0 {name=l120 lab=n}
C {lab_pin.sym} 0 2310 0 0 {name=l121 lab=bn2_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 2280 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 2250 0 1 {name=l122 lab=bn2_0}
C {lab_pin.sym} 140 2280 0 0 {name=l123 lab=bw2}
C {lab_pin.sym} 180 2310 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 180 2280 0 1 {name=l125 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 320 2280 0 0 {name=C22 model=cap_cmim w=26.55e-6 l=26.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 2250 0 0 {name=l126 lab=n}
C {lab_pin.sym} 320 2310 0 0 {name=l127 lab=bn2_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2280 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2250 0 1 {name=l128 lab=bn2_1}
C {lab_pin.sym} 460 2280 0 0 {name=l129 lab=bw2}
C {lab_pin.sym} 500 2310 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 500 2280 0 1 {name=l131 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 640 2280 0 0 {name=C23 model=cap_cmim w=26.55e-6 l=26.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 2250 0 0 {name=l132 lab=n}
C {lab_pin.sym} 640 2310 0 0 {name=l133 lab=bn2_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2280 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2250 0 1 {name=l134 lab=bn2_2}
C {lab_pin.sym} 780 2280 0 0 {name=l135 lab=bw2}
C {lab_pin.sym} 820 2310 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 820 2280 0 1 {name=l137 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 2280 0 0 {name=C24 model=cap_cmim w=26.55e-6 l=26.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 2250 0 0 {name=l138 lab=n}
C {lab_pin.sym} 960 2310 0 0 {name=l139 lab=bn2_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2280 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 2250 0 1 {name=l140 lab=bn2_3}
C {lab_pin.sym} 1100 2280 0 0 {name=l141 lab=bw2}
C {lab_pin.sym} 1140 2310 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 1140 2280 0 1 {name=l143 lab=vss}
T {bit 3, side n} -60 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2540 0 0 {name=C25 model=cap_cmim w=26.55e-6 l=26.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2510 0 0 {name=l144 lab=n}
C {lab_pin.sym} 0 2570 0 0 {name=l145 lab=bn3_0}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 2540 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 2510 0 1 {name=l146 lab=bn3_0}
C {lab_pin.sym} 140 2540 0 0 {name=l147 lab=bw3}
C {lab_pin.sym} 180 2570 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 180 2540 0 1 {name=l149 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 320 2540 0 0 {name=C26 model=cap_cmim w=26.55e-6 l=26.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 2510 0 0 {name=l150 lab=n}
C {lab_pin.sym} 320 2570 0 0 {name=l151 lab=bn3_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2540 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2510 0 1 {name=l152 lab=bn3_1}
C {lab_pin.sym} 460 2540 0 0 {name=l153 lab=bw3}
C {lab_pin.sym} 500 2570 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 500 2540 0 1 {name=l155 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 640 2540 0 0 {name=C27 model=cap_cmim w=26.55e-6 l=26.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 2510 0 0 {name=l156 lab=n}
C {lab_pin.sym} 640 2570 0 0 {name=l157 lab=bn3_2}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2540 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2510 0 1 {name=l158 lab=bn3_2}
C {lab_pin.sym} 780 2540 0 0 {name=l159 lab=bw3}
C {lab_pin.sym} 820 2570 0 1 {name=l160 lab=vss}
C {lab_pin.sym} 820 2540 0 1 {name=l161 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 2540 0 0 {name=C28 model=cap_cmim w=26.55e-6 l=26.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 2510 0 0 {name=l162 lab=n}
C {lab_pin.sym} 960 2570 0 0 {name=l163 lab=bn3_3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2540 0 0 {name=M26 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 2510 0 1 {name=l164 lab=bn3_3}
C {lab_pin.sym} 1100 2540 0 0 {name=l165 lab=bw3}
C {lab_pin.sym} 1140 2570 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 1140 2540 0 1 {name=l167 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1280 2540 0 0 {name=C29 model=cap_cmim w=26.55e-6 l=26.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 2510 0 0 {name=l168 lab=n}
C {lab_pin.sym} 1280 2570 0 0 {name=l169 lab=bn3_4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2540 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2510 0 1 {name=l170 lab=bn3_4}
C {lab_pin.sym} 1420 2540 0 0 {name=l171 lab=bw3}
C {lab_pin.sym} 1460 2570 0 1 {name=l172 lab=vss}
C {lab_pin.sym} 1460 2540 0 1 {name=l173 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 2540 0 0 {name=C30 model=cap_cmim w=26.55e-6 l=26.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2510 0 0 {name=l174 lab=n}
C {lab_pin.sym} 1600 2570 0 0 {name=l175 lab=bn3_5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 2540 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 2510 0 1 {name=l176 lab=bn3_5}
C {lab_pin.sym} 1740 2540 0 0 {name=l177 lab=bw3}
C {lab_pin.sym} 1780 2570 0 1 {name=l178 lab=vss}
C {lab_pin.sym} 1780 2540 0 1 {name=l179 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1920 2540 0 0 {name=C31 model=cap_cmim w=26.55e-6 l=26.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 2510 0 0 {name=l180 lab=n}
C {lab_pin.sym} 1920 2570 0 0 {name=l181 lab=bn3_6}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 2540 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 2510 0 1 {name=l182 lab=bn3_6}
C {lab_pin.sym} 2060 2540 0 0 {name=l183 lab=bw3}
C {lab_pin.sym} 2100 2570 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 2100 2540 0 1 {name=l185 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2240 2540 0 0 {name=C32 model=cap_cmim w=26.55e-6 l=26.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 2510 0 0 {name=l186 lab=n}
C {lab_pin.sym} 2240 2570 0 0 {name=l187 lab=bn3_7}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2540 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2510 0 1 {name=l188 lab=bn3_7}
C {lab_pin.sym} 2380 2540 0 0 {name=l189 lab=bw3}
C {lab_pin.sym} 2420 2570 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 2420 2540 0 1 {name=l191 lab=vss}
T {estimated wire loads} -60 2890 0 0 0.2 0.2 {}
T {estimated wire loads, bottom plate and switch drain} -60 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3000 0 0 {name=C33 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 2970 0 0 {name=l192 lab=bp0_0}
C {lab_pin.sym} 0 3030 0 0 {name=l193 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 3000 0 0 {name=C34 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 160 2970 0 0 {name=l194 lab=bp1_0}
C {lab_pin.sym} 160 3030 0 0 {name=l195 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 3000 0 0 {name=C35 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 320 2970 0 0 {name=l196 lab=bp1_1}
C {lab_pin.sym} 320 3030 0 0 {name=l197 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 3000 0 0 {name=C36 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 480 2970 0 0 {name=l198 lab=bp2_0}
C {lab_pin.sym} 480 3030 0 0 {name=l199 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 3000 0 0 {name=C37 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 640 2970 0 0 {name=l200 lab=bp2_1}
C {lab_pin.sym} 640 3030 0 0 {name=l201 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 3000 0 0 {name=C38 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 2970 0 0 {name=l202 lab=bp2_2}
C {lab_pin.sym} 800 3030 0 0 {name=l203 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 3000 0 0 {name=C39 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 960 2970 0 0 {name=l204 lab=bp2_3}
C {lab_pin.sym} 960 3030 0 0 {name=l205 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 3000 0 0 {name=C40 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1120 2970 0 0 {name=l206 lab=bp3_0}
C {lab_pin.sym} 1120 3030 0 0 {name=l207 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 3000 0 0 {name=C41 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1280 2970 0 0 {name=l208 lab=bp3_1}
C {lab_pin.sym} 1280 3030 0 0 {name=l209 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 3000 0 0 {name=C42 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1440 2970 0 0 {name=l210 lab=bp3_2}
C {lab_pin.sym} 1440 3030 0 0 {name=l211 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 3000 0 0 {name=C43 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 2970 0 0 {name=l212 lab=bp3_3}
C {lab_pin.sym} 1600 3030 0 0 {name=l213 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 3000 0 0 {name=C44 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1760 2970 0 0 {name=l214 lab=bp3_4}
C {lab_pin.sym} 1760 3030 0 0 {name=l215 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 3000 0 0 {name=C45 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1920 2970 0 0 {name=l216 lab=bp3_5}
C {lab_pin.sym} 1920 3030 0 0 {name=l217 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2080 3000 0 0 {name=C46 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2080 2970 0 0 {name=l218 lab=bp3_6}
C {lab_pin.sym} 2080 3030 0 0 {name=l219 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2240 3000 0 0 {name=C47 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2240 2970 0 0 {name=l220 lab=bp3_7}
C {lab_pin.sym} 2240 3030 0 0 {name=l221 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 3000 0 0 {name=C48 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 2970 0 0 {name=l222 lab=bn0_0}
C {lab_pin.sym} 2400 3030 0 0 {name=l223 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 3200 0 0 {name=C49 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 3170 0 0 {name=l224 lab=bn1_0}
C {lab_pin.sym} 0 3230 0 0 {name=l225 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 3200 0 0 {name=C50 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 160 3170 0 0 {name=l226 lab=bn1_1}
C {lab_pin.sym} 160 3230 0 0 {name=l227 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 3200 0 0 {name=C51 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 320 3170 0 0 {name=l228 lab=bn2_0}
C {lab_pin.sym} 320 3230 0 0 {name=l229 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 3200 0 0 {name=C52 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 480 3170 0 0 {name=l230 lab=bn2_1}
C {lab_pin.sym} 480 3230 0 0 {name=l231 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 3200 0 0 {name=C53 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 640 3170 0 0 {name=l232 lab=bn2_2}
C {lab_pin.sym} 640 3230 0 0 {name=l233 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 3200 0 0 {name=C54 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 3170 0 0 {name=l234 lab=bn2_3}
C {lab_pin.sym} 800 3230 0 0 {name=l235 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 3200 0 0 {name=C55 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 960 3170 0 0 {name=l236 lab=bn3_0}
C {lab_pin.sym} 960 3230 0 0 {name=l237 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 3200 0 0 {name=C56 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1120 3170 0 0 {name=l238 lab=bn3_1}
C {lab_pin.sym} 1120 3230 0 0 {name=l239 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 3200 0 0 {name=C57 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1280 3170 0 0 {name=l240 lab=bn3_2}
C {lab_pin.sym} 1280 3230 0 0 {name=l241 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 3200 0 0 {name=C58 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1440 3170 0 0 {name=l242 lab=bn3_3}
C {lab_pin.sym} 1440 3230 0 0 {name=l243 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 3200 0 0 {name=C59 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 3170 0 0 {name=l244 lab=bn3_4}
C {lab_pin.sym} 1600 3230 0 0 {name=l245 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 3200 0 0 {name=C60 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1760 3170 0 0 {name=l246 lab=bn3_5}
C {lab_pin.sym} 1760 3230 0 0 {name=l247 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 3200 0 0 {name=C61 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1920 3170 0 0 {name=l248 lab=bn3_6}
C {lab_pin.sym} 1920 3230 0 0 {name=l249 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2080 3200 0 0 {name=C62 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2080 3170 0 0 {name=l250 lab=bn3_7}
C {lab_pin.sym} 2080 3230 0 0 {name=l251 lab=vss}
