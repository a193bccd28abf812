v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=inn}
C {opin.sym} -600 -320 0 0 {name=p5 lab=outp}
C {opin.sym} -600 -300 0 0 {name=p6 lab=outn}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=cmc}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=nb}
C {ipin.sym} -600 -240 0 0 {name=p9 lab=enable}
T {input followers} -60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M1 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=ap}
C {lab_pin.sym} -20 260 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 20 290 0 1 {name=l11 lab=sp}
C {lab_pin.sym} 20 260 0 1 {name=l12 lab=vss}
T {80 uA each, held constant by the loop} -40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 260 0 0 {name=M2 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 230 0 1 {name=l13 lab=an}
C {lab_pin.sym} 140 260 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 180 290 0 1 {name=l15 lab=sn}
C {lab_pin.sym} 180 260 0 1 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 320 260 0 0 {name=R1 w=1e-6 l=7.95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 230 0 0 {name=l17 lab=sp}
C {lab_pin.sym} 320 290 0 0 {name=l18 lab=sn}
T {2.1 k, sets Gm3 with the folds} 280 305 0 0 0.2 0.2 {}
T {M1 runs at the fixed bias current, so its Vgs does not move and its source copies the gate. The whole signal current of the resistor flows in the feedback PMOS, whose current is folded out. Its linearity comes from the loop gain, not from I R.} 340 330 0 0 0.2 0.2 {}
T {follower bias} -60 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M3 l=1u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l20 lab=vpb}
C {lab_pin.sym} 20 550 0 1 {name=l21 lab=ap}
C {lab_pin.sym} 20 520 0 1 {name=l22 lab=vdd}
T {80 uA, 8 x the 8u diode} -40 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 520 0 0 {name=M4 l=1u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 490 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 140 520 0 0 {name=l24 lab=vpb}
C {lab_pin.sym} 180 550 0 1 {name=l25 lab=an}
C {lab_pin.sym} 180 520 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 520 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 1 {name=l27 lab=vpb}
C {lab_pin.sym} 300 520 0 0 {name=l28 lab=nb}
C {lab_pin.sym} 340 550 0 1 {name=l29 lab=vpbfoot}
C {lab_pin.sym} 340 520 0 1 {name=l30 lab=vss}
T {10 uA from nb} 280 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 520 0 0 {name=M6 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 490 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 460 520 0 0 {name=l32 lab=vpb}
C {lab_pin.sym} 500 550 0 1 {name=l33 lab=vpb}
C {lab_pin.sym} 500 520 0 1 {name=l34 lab=vdd}
T {source feedback and tail sinks} -60 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M7 l=0.5u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l35 lab=foldtop}
C {lab_pin.sym} -20 780 0 0 {name=l36 lab=ap}
C {lab_pin.sym} 20 810 0 1 {name=l37 lab=sp}
C {lab_pin.sym} 20 780 0 1 {name=l38 lab=vdd}
T {180 uA, 3.5 times the resistor's peak current at the two-tone peak} -40 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 780 0 0 {name=M8 l=0.5u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 750 0 1 {name=l39 lab=foldtop}
C {lab_pin.sym} 140 780 0 0 {name=l40 lab=an}
C {lab_pin.sym} 180 810 0 1 {name=l41 lab=sn}
C {lab_pin.sym} 180 780 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 780 0 0 {name=M9 l=1u w=112u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 1 {name=l43 lab=sp}
C {lab_pin.sym} 300 780 0 0 {name=l44 lab=nb}
C {lab_pin.sym} 340 810 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 340 780 0 1 {name=l46 lab=vss}
T {270 uA, the bias and the feedback current} 280 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 780 0 0 {name=M10 l=1u w=112u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 750 0 1 {name=l47 lab=sn}
C {lab_pin.sym} 460 780 0 0 {name=l48 lab=nb}
C {lab_pin.sym} 500 810 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 500 780 0 1 {name=l50 lab=vss}
T {loop compensation} -60 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1040 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l51 lab=ap}
C {lab_pin.sym} 0 1070 0 0 {name=l52 lab=vdd}
T {0.1 pF beside the PMOS gate load, which sets the loop's bandwidth near 300 MHz} -40 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 160 1040 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 1010 0 0 {name=l53 lab=an}
C {lab_pin.sym} 160 1070 0 0 {name=l54 lab=vdd}
T {PMOS fold} -60 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=M11 l=0.5u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l55 lab=foldtop}
C {lab_pin.sym} -20 1300 0 0 {name=l56 lab=ap}
C {lab_pin.sym} 20 1330 0 1 {name=l57 lab=ep}
C {lab_pin.sym} 20 1300 0 1 {name=l58 lab=vdd}
T {copy of the feedback current, 180 uA} -40 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1300 0 0 {name=M12 l=0.5u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1270 0 1 {name=l59 lab=foldtop}
C {lab_pin.sym} 140 1300 0 0 {name=l60 lab=an}
C {lab_pin.sym} 180 1330 0 1 {name=l61 lab=en}
C {lab_pin.sym} 180 1300 0 1 {name=l62 lab=vdd}
T {NMOS fold, degenerated} -60 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=M13 l=1u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l63 lab=ep}
C {lab_pin.sym} -20 1560 0 0 {name=l64 lab=ep}
C {lab_pin.sym} 20 1590 0 1 {name=l65 lab=rp}
C {lab_pin.sym} 20 1560 0 1 {name=l66 lab=vss}
T {140 uA, 2.9 uA/um, the copy less the trim sink} -40 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1560 0 0 {name=M14 l=1u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1530 0 1 {name=l67 lab=en}
C {lab_pin.sym} 140 1560 0 0 {name=l68 lab=en}
C {lab_pin.sym} 180 1590 0 1 {name=l69 lab=rn}
C {lab_pin.sym} 180 1560 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1560 0 0 {name=M15 l=1u w=96u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1530 0 1 {name=l71 lab=outn}
C {lab_pin.sym} 300 1560 0 0 {name=l72 lab=ep}
C {lab_pin.sym} 340 1590 0 1 {name=l73 lab=qp}
C {lab_pin.sym} 340 1560 0 1 {name=l74 lab=vss}
T {twice the diode, 280 uA} 280 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1560 0 0 {name=M16 l=1u w=96u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1530 0 1 {name=l75 lab=outp}
C {lab_pin.sym} 460 1560 0 0 {name=l76 lab=en}
C {lab_pin.sym} 500 1590 0 1 {name=l77 lab=qn}
C {lab_pin.sym} 500 1560 0 1 {name=l78 lab=vss}
T {Each side feeds the opposite output, so the cell does not invert: n1p up raises outp.} 640 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1820 0 0 {name=R2 w=1e-6 l=3.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1790 0 0 {name=l79 lab=rp}
C {lab_pin.sym} 0 1850 0 0 {name=l80 lab=vss}
T {1 k, 0.15 V} -40 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 160 1820 0 0 {name=R3 w=1e-6 l=3.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 1790 0 0 {name=l81 lab=rn}
C {lab_pin.sym} 160 1850 0 0 {name=l82 lab=vss}
C {sg13g2_pr/rppd.sym} 320 1820 0 0 {name=R4 w=1e-6 l=1.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1790 0 0 {name=l83 lab=qp}
C {lab_pin.sym} 320 1850 0 0 {name=l84 lab=vss}
T {510 ohm, half the diode's, so the copy is set by the resistor ratio} 280 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 1820 0 0 {name=R5 w=1e-6 l=1.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 1790 0 0 {name=l85 lab=qn}
C {lab_pin.sym} 480 1850 0 0 {name=l86 lab=vss}
T {common-mode controlled loads} -60 1970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=M17 l=1u w=192u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} -20 2080 0 0 {name=l88 lab=cmc}
C {lab_pin.sym} 20 2110 0 1 {name=l89 lab=outp}
C {lab_pin.sym} 20 2080 0 1 {name=l90 lab=vdd}
T {0.8 uA/um, the density of the common-mode diode} -40 2125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 2080 0 0 {name=M18 l=1u w=192u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2050 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 140 2080 0 0 {name=l92 lab=cmc}
C {lab_pin.sym} 180 2110 0 1 {name=l93 lab=outn}
C {lab_pin.sym} 180 2080 0 1 {name=l94 lab=vdd}
T {The output sinks 280 uA a side. The rppd loads to vdd in the biquad supply about half and these loads the rest.} 340 1970 0 0 0.2 0.2 {}
T {estimated wire loads} -60 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2340 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 2310 0 0 {name=l95 lab=sp}
C {lab_pin.sym} 0 2370 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 2340 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 160 2310 0 0 {name=l97 lab=sn}
C {lab_pin.sym} 160 2370 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 2340 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 320 2310 0 0 {name=l99 lab=ap}
C {lab_pin.sym} 320 2370 0 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 2340 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 480 2310 0 0 {name=l101 lab=an}
C {lab_pin.sym} 480 2370 0 0 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 2340 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 640 2310 0 0 {name=l103 lab=ep}
C {lab_pin.sym} 640 2370 0 0 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 2340 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 2310 0 0 {name=l105 lab=en}
C {lab_pin.sym} 800 2370 0 0 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 2340 0 0 {name=C9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 960 2310 0 0 {name=l107 lab=vpb}
C {lab_pin.sym} 960 2370 0 0 {name=l108 lab=vss}
T {common-mode trim of the fold} -60 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=M19 l=1u w=2.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} -20 2600 0 0 {name=l110 lab=cmc}
C {lab_pin.sym} 20 2630 0 1 {name=l111 lab=vi}
C {lab_pin.sym} 20 2600 0 1 {name=l112 lab=vdd}
T {2.1 uA, copy of the common-mode diode} -40 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 2600 0 0 {name=M20 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 2570 0 1 {name=l113 lab=vi}
C {lab_pin.sym} 140 2600 0 0 {name=l114 lab=nb}
C {lab_pin.sym} 180 2630 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 180 2600 0 1 {name=l116 lab=vss}
T {sink from nb} 120 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 2600 0 0 {name=C10 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 2570 0 0 {name=l117 lab=vi}
C {lab_pin.sym} 320 2630 0 0 {name=l118 lab=vss}
T {0.6 pF} 280 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 2600 0 0 {name=M21 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2570 0 1 {name=l119 lab=ep}
C {lab_pin.sym} 460 2600 0 0 {name=l120 lab=vi}
C {lab_pin.sym} 500 2630 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 500 2600 0 1 {name=l122 lab=vss}
T {10 to 55 uA over the corners} 440 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2600 0 0 {name=M22 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 2570 0 1 {name=l123 lab=en}
C {lab_pin.sym} 620 2600 0 0 {name=l124 lab=vi}
C {lab_pin.sym} 660 2630 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 660 2600 0 1 {name=l126 lab=vss}
T {The copy of the common-mode diode current charges vi against a fixed sink, so vi integrates the common-mode error and trims the fold current through M21 and M22. The rppd share of the output current moves with vdd and rsh, and the fast loop through the loads on cmc alone left 30 to 40 mV of error at the crossed corners.} 800 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 2340 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1120 2310 0 0 {name=l127 lab=vi}
C {lab_pin.sym} 1120 2370 0 0 {name=l128 lab=vss}
T {power-down} 2400 150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 260 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 230 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 2420 260 0 0 {name=l130 lab=enable}
C {lab_pin.sym} 2460 290 0 1 {name=l131 lab=vpb}
C {lab_pin.sym} 2460 260 0 1 {name=l132 lab=vdd}
T {holds the bias gates at vdd while disabled} 2400 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 260 0 0 {name=M31 l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 230 0 1 {name=l133 lab=vpbfoot}
C {lab_pin.sym} 2580 260 0 0 {name=l134 lab=enable}
C {lab_pin.sym} 2620 290 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2620 260 0 1 {name=l136 lab=vss}
T {stacks the off reference sink, 14 ohm, so the 10 uA reference moves by 0.3 %} 2560 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 460 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 430 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 2420 460 0 0 {name=l138 lab=enable}
C {lab_pin.sym} 2460 490 0 1 {name=l139 lab=off}
C {lab_pin.sym} 2460 460 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 460 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 430 0 1 {name=l141 lab=off}
C {lab_pin.sym} 2580 460 0 0 {name=l142 lab=enable}
C {lab_pin.sym} 2620 490 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2620 460 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 660 0 0 {name=M34 l=0.5u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 630 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 2420 660 0 0 {name=l146 lab=off}
C {lab_pin.sym} 2460 690 0 1 {name=l147 lab=foldtop}
C {lab_pin.sym} 2460 660 0 1 {name=l148 lab=vdd}
T {head switch of the feedback and fold PMOS, 14 mV at 700 uA, which the M1 drains lose. Pull-ups on ap and an instead leaked 0.27 uA a side through M1 and M9 at fast_hot.} 2400 705 0 0 0.2 0.2 {}
