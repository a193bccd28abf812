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
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=C1 model=cap_cmim w=11.3e-6 l=11.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l8 lab=p}
C {lab_pin.sym} 0 290 0 0 {name=l9 lab=vss}
T {code-0 capacitance less the node's own} -40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 160 260 0 0 {name=C2 model=cap_cmim w=11.3e-6 l=11.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 230 0 0 {name=l10 lab=n}
C {lab_pin.sym} 160 290 0 0 {name=l11 lab=vss}
T {Each side has its own grounded bank, so the bank adds the same capacitance to differential and common mode.} 340 150 0 0 0.2 0.2 {}
T {bit 0, side p} -60 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=C3 model=cap_cmim w=30.31e-6 l=30.31e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l12 lab=p}
C {lab_pin.sym} 0 550 0 0 {name=l13 lab=bp0}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 520 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 490 0 1 {name=l14 lab=bp0}
C {lab_pin.sym} 140 520 0 0 {name=l15 lab=bw0}
C {lab_pin.sym} 180 550 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 180 520 0 1 {name=l17 lab=vss}
T {1.38 pF, bottom plate switched} -40 565 0 0 0.2 0.2 {}
T {2u of switch for each 1.38 pF} 120 565 0 0 0.2 0.2 {}
T {bit 1, side p} -60 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=C4 model=cap_cmim w=42.90e-6 l=42.90e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l18 lab=p}
C {lab_pin.sym} 0 810 0 0 {name=l19 lab=bp1}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 780 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 750 0 1 {name=l20 lab=bp1}
C {lab_pin.sym} 140 780 0 0 {name=l21 lab=bw1}
C {lab_pin.sym} 180 810 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 180 780 0 1 {name=l23 lab=vss}
T {bit 2, side p} -60 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1040 0 0 {name=C5 model=cap_cmim w=60.69e-6 l=60.69e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l24 lab=p}
C {lab_pin.sym} 0 1070 0 0 {name=l25 lab=bp2}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1040 0 0 {name=M3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1010 0 1 {name=l26 lab=bp2}
C {lab_pin.sym} 140 1040 0 0 {name=l27 lab=bw2}
C {lab_pin.sym} 180 1070 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 180 1040 0 1 {name=l29 lab=vss}
T {bit 3, side p} -60 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=C6 model=cap_cmim w=85.85e-6 l=85.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l30 lab=p}
C {lab_pin.sym} 0 1330 0 0 {name=l31 lab=bp3}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1300 0 0 {name=M4 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1270 0 1 {name=l32 lab=bp3}
C {lab_pin.sym} 140 1300 0 0 {name=l33 lab=bw3}
C {lab_pin.sym} 180 1330 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 180 1300 0 1 {name=l35 lab=vss}
T {bit 0, side n} -60 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1560 0 0 {name=C7 model=cap_cmim w=30.31e-6 l=30.31e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1530 0 0 {name=l36 lab=n}
C {lab_pin.sym} 0 1590 0 0 {name=l37 lab=bn0}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1560 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1530 0 1 {name=l38 lab=bn0}
C {lab_pin.sym} 140 1560 0 0 {name=l39 lab=bw0}
C {lab_pin.sym} 180 1590 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 180 1560 0 1 {name=l41 lab=vss}
T {bit 1, side n} -60 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1820 0 0 {name=C8 model=cap_cmim w=42.90e-6 l=42.90e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1790 0 0 {name=l42 lab=n}
C {lab_pin.sym} 0 1850 0 0 {name=l43 lab=bn1}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1820 0 0 {name=M6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1790 0 1 {name=l44 lab=bn1}
C {lab_pin.sym} 140 1820 0 0 {name=l45 lab=bw1}
C {lab_pin.sym} 180 1850 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 180 1820 0 1 {name=l47 lab=vss}
T {bit 2, side n} -60 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2080 0 0 {name=C9 model=cap_cmim w=60.69e-6 l=60.69e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2050 0 0 {name=l48 lab=n}
C {lab_pin.sym} 0 2110 0 0 {name=l49 lab=bn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 2080 0 0 {name=M7 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 2050 0 1 {name=l50 lab=bn2}
C {lab_pin.sym} 140 2080 0 0 {name=l51 lab=bw2}
C {lab_pin.sym} 180 2110 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 180 2080 0 1 {name=l53 lab=vss}
T {bit 3, side n} -60 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2340 0 0 {name=C10 model=cap_cmim w=85.85e-6 l=85.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2310 0 0 {name=l54 lab=n}
C {lab_pin.sym} 0 2370 0 0 {name=l55 lab=bn3}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 2340 0 0 {name=M8 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 2310 0 1 {name=l56 lab=bn3}
C {lab_pin.sym} 140 2340 0 0 {name=l57 lab=bw3}
C {lab_pin.sym} 180 2370 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 180 2340 0 1 {name=l59 lab=vss}
T {Bit k is one capacitor of 2^k unit areas (perimeter included) and one switch 2^k fingers wide, so R C stays equal over the bits.} 340 410 0 0 0.2 0.2 {}
T {estimated wire loads, bottom plate and switch drain} -60 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2600 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 2570 0 0 {name=l60 lab=bp0}
C {lab_pin.sym} 0 2630 0 0 {name=l61 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 2600 0 0 {name=C12 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 160 2570 0 0 {name=l62 lab=bp1}
C {lab_pin.sym} 160 2630 0 0 {name=l63 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 2600 0 0 {name=C13 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 320 2570 0 0 {name=l64 lab=bp2}
C {lab_pin.sym} 320 2630 0 0 {name=l65 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 2600 0 0 {name=C14 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 480 2570 0 0 {name=l66 lab=bp3}
C {lab_pin.sym} 480 2630 0 0 {name=l67 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 2600 0 0 {name=C15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 640 2570 0 0 {name=l68 lab=bn0}
C {lab_pin.sym} 640 2630 0 0 {name=l69 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 2600 0 0 {name=C16 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 2570 0 0 {name=l70 lab=bn1}
C {lab_pin.sym} 800 2630 0 0 {name=l71 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 2600 0 0 {name=C17 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 960 2570 0 0 {name=l72 lab=bn2}
C {lab_pin.sym} 960 2630 0 0 {name=l73 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 2600 0 0 {name=C18 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1120 2570 0 0 {name=l74 lab=bn3}
C {lab_pin.sym} 1120 2630 0 0 {name=l75 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 520 0 0 {name=M9 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 1 {name=l76 lab=p}
C {lab_pin.sym} 300 520 0 0 {name=l77 lab=bw0}
C {lab_pin.sym} 340 550 0 1 {name=l78 lab=bp0}
C {lab_pin.sym} 340 520 0 1 {name=l79 lab=p}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 780 0 0 {name=M10 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 1 {name=l80 lab=p}
C {lab_pin.sym} 300 780 0 0 {name=l81 lab=bw1}
C {lab_pin.sym} 340 810 0 1 {name=l82 lab=bp1}
C {lab_pin.sym} 340 780 0 1 {name=l83 lab=p}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1040 0 0 {name=M11 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1010 0 1 {name=l84 lab=p}
C {lab_pin.sym} 300 1040 0 0 {name=l85 lab=bw2}
C {lab_pin.sym} 340 1070 0 1 {name=l86 lab=bp2}
C {lab_pin.sym} 340 1040 0 1 {name=l87 lab=p}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1300 0 0 {name=M12 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1270 0 1 {name=l88 lab=p}
C {lab_pin.sym} 300 1300 0 0 {name=l89 lab=bw3}
C {lab_pin.sym} 340 1330 0 1 {name=l90 lab=bp3}
C {lab_pin.sym} 340 1300 0 1 {name=l91 lab=p}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1560 0 0 {name=M13 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1530 0 1 {name=l92 lab=n}
C {lab_pin.sym} 300 1560 0 0 {name=l93 lab=bw0}
C {lab_pin.sym} 340 1590 0 1 {name=l94 lab=bn0}
C {lab_pin.sym} 340 1560 0 1 {name=l95 lab=n}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1820 0 0 {name=M14 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1790 0 1 {name=l96 lab=n}
C {lab_pin.sym} 300 1820 0 0 {name=l97 lab=bw1}
C {lab_pin.sym} 340 1850 0 1 {name=l98 lab=bn1}
C {lab_pin.sym} 340 1820 0 1 {name=l99 lab=n}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2080 0 0 {name=M15 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2050 0 1 {name=l100 lab=n}
C {lab_pin.sym} 300 2080 0 0 {name=l101 lab=bw2}
C {lab_pin.sym} 340 2110 0 1 {name=l102 lab=bn2}
C {lab_pin.sym} 340 2080 0 1 {name=l103 lab=n}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2340 0 0 {name=M16 l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2310 0 1 {name=l104 lab=n}
C {lab_pin.sym} 300 2340 0 0 {name=l105 lab=bw3}
C {lab_pin.sym} 340 2370 0 1 {name=l106 lab=bn3}
C {lab_pin.sym} 340 2340 0 1 {name=l107 lab=n}
T {keeper, well on its own plate} 280 565 0 0 0.2 0.2 {}
T {With its bit off, each bottom plate is held at the DC of its own top plate through a long PMOS, so it follows the node. Resting at 0 V through the off switch, the plate swung below ground with the output and turned the switch on at fast_hot, which cost 7 dB of the biquad's IM3 there.} 340 1450 0 0 0.2 0.2 {}
