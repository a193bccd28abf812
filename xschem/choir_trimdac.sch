v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=c0}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=c1}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=c2}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=c3}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=c4}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=c5}
C {opin.sym} -600 -240 0 0 {name=p9 lab=outp}
C {opin.sym} -600 -220 0 0 {name=p10 lab=outn}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=nb}
T {unit bias} -60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l12 lab=pg}
C {lab_pin.sym} -20 260 0 0 {name=l13 lab=nb}
C {lab_pin.sym} 20 290 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l15 lab=vss}
T {10 uA from nb} -40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 260 0 0 {name=M2 l=4u w=18.5u ng=37 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 230 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 140 260 0 0 {name=l17 lab=pg}
C {lab_pin.sym} 180 290 0 1 {name=l18 lab=pg}
C {lab_pin.sym} 180 260 0 1 {name=l19 lab=vdd}
T {37 unit widths, so a unit carries 0.3 uA} 120 305 0 0 0.2 0.2 {}
T {The 0.3 uA unit comes from a 1/37 PMOS mirror of one 10 uA nb leg, because an nb-gated NMOS unit would need a width of 0.1u.} 340 150 0 0 0.2 0.2 {}
T {bit 0, 1 units} -60 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M3 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l21 lab=pg}
C {lab_pin.sym} 20 550 0 1 {name=l22 lab=d0}
C {lab_pin.sym} 20 520 0 1 {name=l23 lab=vdd}
T {0.3 uA unit, long L for matching} -40 565 0 0 0.2 0.2 {}
T {bit 1, 2 units} -60 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M4 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l25 lab=pg}
C {lab_pin.sym} 20 810 0 1 {name=l26 lab=d1}
C {lab_pin.sym} 20 780 0 1 {name=l27 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 780 0 0 {name=M5 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 750 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 140 780 0 0 {name=l29 lab=pg}
C {lab_pin.sym} 180 810 0 1 {name=l30 lab=d1}
C {lab_pin.sym} 180 780 0 1 {name=l31 lab=vdd}
T {bit 2, 4 units} -60 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M6 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} -20 1040 0 0 {name=l33 lab=pg}
C {lab_pin.sym} 20 1070 0 1 {name=l34 lab=d2}
C {lab_pin.sym} 20 1040 0 1 {name=l35 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1040 0 0 {name=M7 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1010 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 140 1040 0 0 {name=l37 lab=pg}
C {lab_pin.sym} 180 1070 0 1 {name=l38 lab=d2}
C {lab_pin.sym} 180 1040 0 1 {name=l39 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1040 0 0 {name=M8 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1010 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 300 1040 0 0 {name=l41 lab=pg}
C {lab_pin.sym} 340 1070 0 1 {name=l42 lab=d2}
C {lab_pin.sym} 340 1040 0 1 {name=l43 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1040 0 0 {name=M9 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1010 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 460 1040 0 0 {name=l45 lab=pg}
C {lab_pin.sym} 500 1070 0 1 {name=l46 lab=d2}
C {lab_pin.sym} 500 1040 0 1 {name=l47 lab=vdd}
T {bit 3, 8 units} -60 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=M10 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l49 lab=pg}
C {lab_pin.sym} 20 1330 0 1 {name=l50 lab=d3}
C {lab_pin.sym} 20 1300 0 1 {name=l51 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1300 0 0 {name=M11 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1270 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 140 1300 0 0 {name=l53 lab=pg}
C {lab_pin.sym} 180 1330 0 1 {name=l54 lab=d3}
C {lab_pin.sym} 180 1300 0 1 {name=l55 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1300 0 0 {name=M12 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1270 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 300 1300 0 0 {name=l57 lab=pg}
C {lab_pin.sym} 340 1330 0 1 {name=l58 lab=d3}
C {lab_pin.sym} 340 1300 0 1 {name=l59 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1300 0 0 {name=M13 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1270 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 460 1300 0 0 {name=l61 lab=pg}
C {lab_pin.sym} 500 1330 0 1 {name=l62 lab=d3}
C {lab_pin.sym} 500 1300 0 1 {name=l63 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1300 0 0 {name=M14 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1270 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 620 1300 0 0 {name=l65 lab=pg}
C {lab_pin.sym} 660 1330 0 1 {name=l66 lab=d3}
C {lab_pin.sym} 660 1300 0 1 {name=l67 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1300 0 0 {name=M15 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 780 1300 0 0 {name=l69 lab=pg}
C {lab_pin.sym} 820 1330 0 1 {name=l70 lab=d3}
C {lab_pin.sym} 820 1300 0 1 {name=l71 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1300 0 0 {name=M16 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1270 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 940 1300 0 0 {name=l73 lab=pg}
C {lab_pin.sym} 980 1330 0 1 {name=l74 lab=d3}
C {lab_pin.sym} 980 1300 0 1 {name=l75 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1300 0 0 {name=M17 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1270 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 1100 1300 0 0 {name=l77 lab=pg}
C {lab_pin.sym} 1140 1330 0 1 {name=l78 lab=d3}
C {lab_pin.sym} 1140 1300 0 1 {name=l79 lab=vdd}
T {bit 4, 16 units} -60 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=M18 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} -20 1560 0 0 {name=l81 lab=pg}
C {lab_pin.sym} 20 1590 0 1 {name=l82 lab=d4}
C {lab_pin.sym} 20 1560 0 1 {name=l83 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1560 0 0 {name=M19 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1530 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 140 1560 0 0 {name=l85 lab=pg}
C {lab_pin.sym} 180 1590 0 1 {name=l86 lab=d4}
C {lab_pin.sym} 180 1560 0 1 {name=l87 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1560 0 0 {name=M20 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1530 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 300 1560 0 0 {name=l89 lab=pg}
C {lab_pin.sym} 340 1590 0 1 {name=l90 lab=d4}
C {lab_pin.sym} 340 1560 0 1 {name=l91 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1560 0 0 {name=M21 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1530 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 460 1560 0 0 {name=l93 lab=pg}
C {lab_pin.sym} 500 1590 0 1 {name=l94 lab=d4}
C {lab_pin.sym} 500 1560 0 1 {name=l95 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1560 0 0 {name=M22 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1530 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 620 1560 0 0 {name=l97 lab=pg}
C {lab_pin.sym} 660 1590 0 1 {name=l98 lab=d4}
C {lab_pin.sym} 660 1560 0 1 {name=l99 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1560 0 0 {name=M23 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 780 1560 0 0 {name=l101 lab=pg}
C {lab_pin.sym} 820 1590 0 1 {name=l102 lab=d4}
C {lab_pin.sym} 820 1560 0 1 {name=l103 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1560 0 0 {name=M24 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1530 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 940 1560 0 0 {name=l105 lab=pg}
C {lab_pin.sym} 980 1590 0 1 {name=l106 lab=d4}
C {lab_pin.sym} 980 1560 0 1 {name=l107 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1560 0 0 {name=M25 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1530 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 1100 1560 0 0 {name=l109 lab=pg}
C {lab_pin.sym} 1140 1590 0 1 {name=l110 lab=d4}
C {lab_pin.sym} 1140 1560 0 1 {name=l111 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1560 0 0 {name=M26 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1530 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 1260 1560 0 0 {name=l113 lab=pg}
C {lab_pin.sym} 1300 1590 0 1 {name=l114 lab=d4}
C {lab_pin.sym} 1300 1560 0 1 {name=l115 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1560 0 0 {name=M27 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1530 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 1420 1560 0 0 {name=l117 lab=pg}
C {lab_pin.sym} 1460 1590 0 1 {name=l118 lab=d4}
C {lab_pin.sym} 1460 1560 0 1 {name=l119 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1560 0 0 {name=M28 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 1580 1560 0 0 {name=l121 lab=pg}
C {lab_pin.sym} 1620 1590 0 1 {name=l122 lab=d4}
C {lab_pin.sym} 1620 1560 0 1 {name=l123 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1560 0 0 {name=M29 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1530 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 1740 1560 0 0 {name=l125 lab=pg}
C {lab_pin.sym} 1780 1590 0 1 {name=l126 lab=d4}
C {lab_pin.sym} 1780 1560 0 1 {name=l127 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1560 0 0 {name=M30 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1530 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 1900 1560 0 0 {name=l129 lab=pg}
C {lab_pin.sym} 1940 1590 0 1 {name=l130 lab=d4}
C {lab_pin.sym} 1940 1560 0 1 {name=l131 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1560 0 0 {name=M31 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1530 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 2060 1560 0 0 {name=l133 lab=pg}
C {lab_pin.sym} 2100 1590 0 1 {name=l134 lab=d4}
C {lab_pin.sym} 2100 1560 0 1 {name=l135 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1560 0 0 {name=M32 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1530 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 2220 1560 0 0 {name=l137 lab=pg}
C {lab_pin.sym} 2260 1590 0 1 {name=l138 lab=d4}
C {lab_pin.sym} 2260 1560 0 1 {name=l139 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1560 0 0 {name=M33 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1530 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 2380 1560 0 0 {name=l141 lab=pg}
C {lab_pin.sym} 2420 1590 0 1 {name=l142 lab=d4}
C {lab_pin.sym} 2420 1560 0 1 {name=l143 lab=vdd}
T {bit 5, 32 units} -60 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2020 0 0 {name=M34 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1990 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} -20 2020 0 0 {name=l145 lab=pg}
C {lab_pin.sym} 20 2050 0 1 {name=l146 lab=d5}
C {lab_pin.sym} 20 2020 0 1 {name=l147 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 2020 0 0 {name=M35 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1990 0 1 {name=l148 lab=vdd}
C {lab_pin.sym} 140 2020 0 0 {name=l149 lab=pg}
C {lab_pin.sym} 180 2050 0 1 {name=l150 lab=d5}
C {lab_pin.sym} 180 2020 0 1 {name=l151 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2020 0 0 {name=M36 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1990 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 300 2020 0 0 {name=l153 lab=pg}
C {lab_pin.sym} 340 2050 0 1 {name=l154 lab=d5}
C {lab_pin.sym} 340 2020 0 1 {name=l155 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2020 0 0 {name=M37 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1990 0 1 {name=l156 lab=vdd}
C {lab_pin.sym} 460 2020 0 0 {name=l157 lab=pg}
C {lab_pin.sym} 500 2050 0 1 {name=l158 lab=d5}
C {lab_pin.sym} 500 2020 0 1 {name=l159 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2020 0 0 {name=M38 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1990 0 1 {name=l160 lab=vdd}
C {lab_pin.sym} 620 2020 0 0 {name=l161 lab=pg}
C {lab_pin.sym} 660 2050 0 1 {name=l162 lab=d5}
C {lab_pin.sym} 660 2020 0 1 {name=l163 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2020 0 0 {name=M39 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1990 0 1 {name=l164 lab=vdd}
C {lab_pin.sym} 780 2020 0 0 {name=l165 lab=pg}
C {lab_pin.sym} 820 2050 0 1 {name=l166 lab=d5}
C {lab_pin.sym} 820 2020 0 1 {name=l167 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2020 0 0 {name=M40 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1990 0 1 {name=l168 lab=vdd}
C {lab_pin.sym} 940 2020 0 0 {name=l169 lab=pg}
C {lab_pin.sym} 980 2050 0 1 {name=l170 lab=d5}
C {lab_pin.sym} 980 2020 0 1 {name=l171 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2020 0 0 {name=M41 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1990 0 1 {name=l172 lab=vdd}
C {lab_pin.sym} 1100 2020 0 0 {name=l173 lab=pg}
C {lab_pin.sym} 1140 2050 0 1 {name=l174 lab=d5}
C {lab_pin.sym} 1140 2020 0 1 {name=l175 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2020 0 0 {name=M42 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1990 0 1 {name=l176 lab=vdd}
C {lab_pin.sym} 1260 2020 0 0 {name=l177 lab=pg}
C {lab_pin.sym} 1300 2050 0 1 {name=l178 lab=d5}
C {lab_pin.sym} 1300 2020 0 1 {name=l179 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2020 0 0 {name=M43 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1990 0 1 {name=l180 lab=vdd}
C {lab_pin.sym} 1420 2020 0 0 {name=l181 lab=pg}
C {lab_pin.sym} 1460 2050 0 1 {name=l182 lab=d5}
C {lab_pin.sym} 1460 2020 0 1 {name=l183 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2020 0 0 {name=M44 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1990 0 1 {name=l184 lab=vdd}
C {lab_pin.sym} 1580 2020 0 0 {name=l185 lab=pg}
C {lab_pin.sym} 1620 2050 0 1 {name=l186 lab=d5}
C {lab_pin.sym} 1620 2020 0 1 {name=l187 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 2020 0 0 {name=M45 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1990 0 1 {name=l188 lab=vdd}
C {lab_pin.sym} 1740 2020 0 0 {name=l189 lab=pg}
C {lab_pin.sym} 1780 2050 0 1 {name=l190 lab=d5}
C {lab_pin.sym} 1780 2020 0 1 {name=l191 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 2020 0 0 {name=M46 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1990 0 1 {name=l192 lab=vdd}
C {lab_pin.sym} 1900 2020 0 0 {name=l193 lab=pg}
C {lab_pin.sym} 1940 2050 0 1 {name=l194 lab=d5}
C {lab_pin.sym} 1940 2020 0 1 {name=l195 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 2020 0 0 {name=M47 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1990 0 1 {name=l196 lab=vdd}
C {lab_pin.sym} 2060 2020 0 0 {name=l197 lab=pg}
C {lab_pin.sym} 2100 2050 0 1 {name=l198 lab=d5}
C {lab_pin.sym} 2100 2020 0 1 {name=l199 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 2020 0 0 {name=M48 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1990 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} 2220 2020 0 0 {name=l201 lab=pg}
C {lab_pin.sym} 2260 2050 0 1 {name=l202 lab=d5}
C {lab_pin.sym} 2260 2020 0 1 {name=l203 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2020 0 0 {name=M49 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1990 0 1 {name=l204 lab=vdd}
C {lab_pin.sym} 2380 2020 0 0 {name=l205 lab=pg}
C {lab_pin.sym} 2420 2050 0 1 {name=l206 lab=d5}
C {lab_pin.sym} 2420 2020 0 1 {name=l207 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2220 0 0 {name=M50 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2190 0 1 {name=l208 lab=vdd}
C {lab_pin.sym} -20 2220 0 0 {name=l209 lab=pg}
C {lab_pin.sym} 20 2250 0 1 {name=l210 lab=d5}
C {lab_pin.sym} 20 2220 0 1 {name=l211 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 2220 0 0 {name=M51 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2190 0 1 {name=l212 lab=vdd}
C {lab_pin.sym} 140 2220 0 0 {name=l213 lab=pg}
C {lab_pin.sym} 180 2250 0 1 {name=l214 lab=d5}
C {lab_pin.sym} 180 2220 0 1 {name=l215 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2220 0 0 {name=M52 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2190 0 1 {name=l216 lab=vdd}
C {lab_pin.sym} 300 2220 0 0 {name=l217 lab=pg}
C {lab_pin.sym} 340 2250 0 1 {name=l218 lab=d5}
C {lab_pin.sym} 340 2220 0 1 {name=l219 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2220 0 0 {name=M53 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2190 0 1 {name=l220 lab=vdd}
C {lab_pin.sym} 460 2220 0 0 {name=l221 lab=pg}
C {lab_pin.sym} 500 2250 0 1 {name=l222 lab=d5}
C {lab_pin.sym} 500 2220 0 1 {name=l223 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2220 0 0 {name=M54 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2190 0 1 {name=l224 lab=vdd}
C {lab_pin.sym} 620 2220 0 0 {name=l225 lab=pg}
C {lab_pin.sym} 660 2250 0 1 {name=l226 lab=d5}
C {lab_pin.sym} 660 2220 0 1 {name=l227 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2220 0 0 {name=M55 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2190 0 1 {name=l228 lab=vdd}
C {lab_pin.sym} 780 2220 0 0 {name=l229 lab=pg}
C {lab_pin.sym} 820 2250 0 1 {name=l230 lab=d5}
C {lab_pin.sym} 820 2220 0 1 {name=l231 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2220 0 0 {name=M56 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2190 0 1 {name=l232 lab=vdd}
C {lab_pin.sym} 940 2220 0 0 {name=l233 lab=pg}
C {lab_pin.sym} 980 2250 0 1 {name=l234 lab=d5}
C {lab_pin.sym} 980 2220 0 1 {name=l235 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2220 0 0 {name=M57 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 2190 0 1 {name=l236 lab=vdd}
C {lab_pin.sym} 1100 2220 0 0 {name=l237 lab=pg}
C {lab_pin.sym} 1140 2250 0 1 {name=l238 lab=d5}
C {lab_pin.sym} 1140 2220 0 1 {name=l239 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2220 0 0 {name=M58 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2190 0 1 {name=l240 lab=vdd}
C {lab_pin.sym} 1260 2220 0 0 {name=l241 lab=pg}
C {lab_pin.sym} 1300 2250 0 1 {name=l242 lab=d5}
C {lab_pin.sym} 1300 2220 0 1 {name=l243 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2220 0 0 {name=M59 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2190 0 1 {name=l244 lab=vdd}
C {lab_pin.sym} 1420 2220 0 0 {name=l245 lab=pg}
C {lab_pin.sym} 1460 2250 0 1 {name=l246 lab=d5}
C {lab_pin.sym} 1460 2220 0 1 {name=l247 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2220 0 0 {name=M60 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2190 0 1 {name=l248 lab=vdd}
C {lab_pin.sym} 1580 2220 0 0 {name=l249 lab=pg}
C {lab_pin.sym} 1620 2250 0 1 {name=l250 lab=d5}
C {lab_pin.sym} 1620 2220 0 1 {name=l251 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 2220 0 0 {name=M61 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2190 0 1 {name=l252 lab=vdd}
C {lab_pin.sym} 1740 2220 0 0 {name=l253 lab=pg}
C {lab_pin.sym} 1780 2250 0 1 {name=l254 lab=d5}
C {lab_pin.sym} 1780 2220 0 1 {name=l255 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 2220 0 0 {name=M62 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 2190 0 1 {name=l256 lab=vdd}
C {lab_pin.sym} 1900 2220 0 0 {name=l257 lab=pg}
C {lab_pin.sym} 1940 2250 0 1 {name=l258 lab=d5}
C {lab_pin.sym} 1940 2220 0 1 {name=l259 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 2220 0 0 {name=M63 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 2190 0 1 {name=l260 lab=vdd}
C {lab_pin.sym} 2060 2220 0 0 {name=l261 lab=pg}
C {lab_pin.sym} 2100 2250 0 1 {name=l262 lab=d5}
C {lab_pin.sym} 2100 2220 0 1 {name=l263 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 2220 0 0 {name=M64 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 2190 0 1 {name=l264 lab=vdd}
C {lab_pin.sym} 2220 2220 0 0 {name=l265 lab=pg}
C {lab_pin.sym} 2260 2250 0 1 {name=l266 lab=d5}
C {lab_pin.sym} 2260 2220 0 1 {name=l267 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2220 0 0 {name=M65 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2190 0 1 {name=l268 lab=vdd}
C {lab_pin.sym} 2380 2220 0 0 {name=l269 lab=pg}
C {lab_pin.sym} 2420 2250 0 1 {name=l270 lab=d5}
C {lab_pin.sym} 2420 2220 0 1 {name=l271 lab=vdd}
T {centring unit} -60 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2680 0 0 {name=M66 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2650 0 1 {name=l272 lab=vdd}
C {lab_pin.sym} -20 2680 0 0 {name=l273 lab=pg}
C {lab_pin.sym} 20 2710 0 1 {name=l274 lab=outn}
C {lab_pin.sym} 20 2680 0 1 {name=l275 lab=vdd}
T {always on outn, so code 32 is zero} -40 2725 0 0 0.2 0.2 {}
T {steering switches} -60 2830 0 0 0.2 0.2 {}
T {A set bit steers its current into outp.} -60 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2940 0 0 {name=M67 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2910 0 1 {name=l276 lab=d0}
C {lab_pin.sym} -20 2940 0 0 {name=l277 lab=c0b}
C {lab_pin.sym} 20 2970 0 1 {name=l278 lab=outp}
C {lab_pin.sym} 20 2940 0 1 {name=l279 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 2940 0 0 {name=M68 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2910 0 1 {name=l280 lab=d0}
C {lab_pin.sym} 140 2940 0 0 {name=l281 lab=c0}
C {lab_pin.sym} 180 2970 0 1 {name=l282 lab=outn}
C {lab_pin.sym} 180 2940 0 1 {name=l283 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2940 0 0 {name=M69 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2910 0 1 {name=l284 lab=d1}
C {lab_pin.sym} 300 2940 0 0 {name=l285 lab=c1b}
C {lab_pin.sym} 340 2970 0 1 {name=l286 lab=outp}
C {lab_pin.sym} 340 2940 0 1 {name=l287 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2940 0 0 {name=M70 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2910 0 1 {name=l288 lab=d1}
C {lab_pin.sym} 460 2940 0 0 {name=l289 lab=c1}
C {lab_pin.sym} 500 2970 0 1 {name=l290 lab=outn}
C {lab_pin.sym} 500 2940 0 1 {name=l291 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2940 0 0 {name=M71 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2910 0 1 {name=l292 lab=d2}
C {lab_pin.sym} 620 2940 0 0 {name=l293 lab=c2b}
C {lab_pin.sym} 660 2970 0 1 {name=l294 lab=outp}
C {lab_pin.sym} 660 2940 0 1 {name=l295 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2940 0 0 {name=M72 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2910 0 1 {name=l296 lab=d2}
C {lab_pin.sym} 780 2940 0 0 {name=l297 lab=c2}
C {lab_pin.sym} 820 2970 0 1 {name=l298 lab=outn}
C {lab_pin.sym} 820 2940 0 1 {name=l299 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2940 0 0 {name=M73 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2910 0 1 {name=l300 lab=d3}
C {lab_pin.sym} 940 2940 0 0 {name=l301 lab=c3b}
C {lab_pin.sym} 980 2970 0 1 {name=l302 lab=outp}
C {lab_pin.sym} 980 2940 0 1 {name=l303 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2940 0 0 {name=M74 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 2910 0 1 {name=l304 lab=d3}
C {lab_pin.sym} 1100 2940 0 0 {name=l305 lab=c3}
C {lab_pin.sym} 1140 2970 0 1 {name=l306 lab=outn}
C {lab_pin.sym} 1140 2940 0 1 {name=l307 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2940 0 0 {name=M75 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2910 0 1 {name=l308 lab=d4}
C {lab_pin.sym} 1260 2940 0 0 {name=l309 lab=c4b}
C {lab_pin.sym} 1300 2970 0 1 {name=l310 lab=outp}
C {lab_pin.sym} 1300 2940 0 1 {name=l311 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2940 0 0 {name=M76 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2910 0 1 {name=l312 lab=d4}
C {lab_pin.sym} 1420 2940 0 0 {name=l313 lab=c4}
C {lab_pin.sym} 1460 2970 0 1 {name=l314 lab=outn}
C {lab_pin.sym} 1460 2940 0 1 {name=l315 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2940 0 0 {name=M77 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2910 0 1 {name=l316 lab=d5}
C {lab_pin.sym} 1580 2940 0 0 {name=l317 lab=c5b}
C {lab_pin.sym} 1620 2970 0 1 {name=l318 lab=outp}
C {lab_pin.sym} 1620 2940 0 1 {name=l319 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 2940 0 0 {name=M78 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2910 0 1 {name=l320 lab=d5}
C {lab_pin.sym} 1740 2940 0 0 {name=l321 lab=c5}
C {lab_pin.sym} 1780 2970 0 1 {name=l322 lab=outn}
C {lab_pin.sym} 1780 2940 0 1 {name=l323 lab=vdd}
T {bit inverters} -60 3090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=M79 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=l324 lab=vdd}
C {lab_pin.sym} -20 3200 0 0 {name=l325 lab=c0}
C {lab_pin.sym} 20 3230 0 1 {name=l326 lab=c0b}
C {lab_pin.sym} 20 3200 0 1 {name=l327 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 3200 0 0 {name=M80 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 3170 0 1 {name=l328 lab=c0b}
C {lab_pin.sym} 140 3200 0 0 {name=l329 lab=c0}
C {lab_pin.sym} 180 3230 0 1 {name=l330 lab=vss}
C {lab_pin.sym} 180 3200 0 1 {name=l331 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 3200 0 0 {name=M81 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 3170 0 1 {name=l332 lab=vdd}
C {lab_pin.sym} 300 3200 0 0 {name=l333 lab=c1}
C {lab_pin.sym} 340 3230 0 1 {name=l334 lab=c1b}
C {lab_pin.sym} 340 3200 0 1 {name=l335 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 3200 0 0 {name=M82 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 3170 0 1 {name=l336 lab=c1b}
C {lab_pin.sym} 460 3200 0 0 {name=l337 lab=c1}
C {lab_pin.sym} 500 3230 0 1 {name=l338 lab=vss}
C {lab_pin.sym} 500 3200 0 1 {name=l339 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 3200 0 0 {name=M83 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 3170 0 1 {name=l340 lab=vdd}
C {lab_pin.sym} 620 3200 0 0 {name=l341 lab=c2}
C {lab_pin.sym} 660 3230 0 1 {name=l342 lab=c2b}
C {lab_pin.sym} 660 3200 0 1 {name=l343 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3200 0 0 {name=M84 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3170 0 1 {name=l344 lab=c2b}
C {lab_pin.sym} 780 3200 0 0 {name=l345 lab=c2}
C {lab_pin.sym} 820 3230 0 1 {name=l346 lab=vss}
C {lab_pin.sym} 820 3200 0 1 {name=l347 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 3200 0 0 {name=M85 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 3170 0 1 {name=l348 lab=vdd}
C {lab_pin.sym} 940 3200 0 0 {name=l349 lab=c3}
C {lab_pin.sym} 980 3230 0 1 {name=l350 lab=c3b}
C {lab_pin.sym} 980 3200 0 1 {name=l351 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 3200 0 0 {name=M86 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 3170 0 1 {name=l352 lab=c3b}
C {lab_pin.sym} 1100 3200 0 0 {name=l353 lab=c3}
C {lab_pin.sym} 1140 3230 0 1 {name=l354 lab=vss}
C {lab_pin.sym} 1140 3200 0 1 {name=l355 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 3200 0 0 {name=M87 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 3170 0 1 {name=l356 lab=vdd}
C {lab_pin.sym} 1260 3200 0 0 {name=l357 lab=c4}
C {lab_pin.sym} 1300 3230 0 1 {name=l358 lab=c4b}
C {lab_pin.sym} 1300 3200 0 1 {name=l359 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 3200 0 0 {name=M88 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 3170 0 1 {name=l360 lab=c4b}
C {lab_pin.sym} 1420 3200 0 0 {name=l361 lab=c4}
C {lab_pin.sym} 1460 3230 0 1 {name=l362 lab=vss}
C {lab_pin.sym} 1460 3200 0 1 {name=l363 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3200 0 0 {name=M89 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3170 0 1 {name=l364 lab=vdd}
C {lab_pin.sym} 1580 3200 0 0 {name=l365 lab=c5}
C {lab_pin.sym} 1620 3230 0 1 {name=l366 lab=c5b}
C {lab_pin.sym} 1620 3200 0 1 {name=l367 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 3200 0 0 {name=M90 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 3170 0 1 {name=l368 lab=c5b}
C {lab_pin.sym} 1740 3200 0 0 {name=l369 lab=c5}
C {lab_pin.sym} 1780 3230 0 1 {name=l370 lab=vss}
C {lab_pin.sym} 1780 3200 0 1 {name=l371 lab=vss}
T {estimated wire loads} -60 3350 0 0 0.2 0.2 {}
T {estimated wire loads} -60 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3460 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 3430 0 0 {name=l372 lab=pg}
C {lab_pin.sym} 0 3490 0 0 {name=l373 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 3460 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 160 3430 0 0 {name=l374 lab=d0}
C {lab_pin.sym} 160 3490 0 0 {name=l375 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 3460 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 320 3430 0 0 {name=l376 lab=c0b}
C {lab_pin.sym} 320 3490 0 0 {name=l377 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 3460 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 480 3430 0 0 {name=l378 lab=d1}
C {lab_pin.sym} 480 3490 0 0 {name=l379 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 3460 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 640 3430 0 0 {name=l380 lab=c1b}
C {lab_pin.sym} 640 3490 0 0 {name=l381 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 3460 0 0 {name=C6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 800 3430 0 0 {name=l382 lab=d2}
C {lab_pin.sym} 800 3490 0 0 {name=l383 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 3460 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 3430 0 0 {name=l384 lab=c2b}
C {lab_pin.sym} 960 3490 0 0 {name=l385 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 3460 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1120 3430 0 0 {name=l386 lab=d3}
C {lab_pin.sym} 1120 3490 0 0 {name=l387 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 3460 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1280 3430 0 0 {name=l388 lab=c3b}
C {lab_pin.sym} 1280 3490 0 0 {name=l389 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 3460 0 0 {name=C10 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1440 3430 0 0 {name=l390 lab=d4}
C {lab_pin.sym} 1440 3490 0 0 {name=l391 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 3460 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 3430 0 0 {name=l392 lab=c4b}
C {lab_pin.sym} 1600 3490 0 0 {name=l393 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 3460 0 0 {name=C12 model=cparasitic C=7f spiceprefix=X}
C {lab_pin.sym} 1760 3430 0 0 {name=l394 lab=d5}
C {lab_pin.sym} 1760 3490 0 0 {name=l395 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 3460 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1920 3430 0 0 {name=l396 lab=c5b}
C {lab_pin.sym} 1920 3490 0 0 {name=l397 lab=vss}
