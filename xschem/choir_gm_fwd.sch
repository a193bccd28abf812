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
T {input pair} -60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M1 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=dp}
C {lab_pin.sym} -20 260 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 20 290 0 1 {name=l11 lab=sp}
C {lab_pin.sym} 20 260 0 1 {name=l12 lab=vss}
T {7.5 uA/um, drain held near vdd - 0.45 V by the fold} -40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 260 0 0 {name=M2 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 230 0 1 {name=l13 lab=dn}
C {lab_pin.sym} 140 260 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 180 290 0 1 {name=l15 lab=sn}
C {lab_pin.sym} 180 260 0 1 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 320 260 0 0 {name=R1 w=1e-6 l=4.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 230 0 0 {name=l17 lab=sp}
C {lab_pin.sym} 320 290 0 0 {name=l18 lab=sn}
T {1.2 k, with Gm4 sets node 1 about 5 dB below the output} 280 305 0 0 0.2 0.2 {}
T {Node 1 swings about 5 dB below the output, so this pair sees the smallest input of the three cells: I R is 0.36 V against a 0.16 V differential peak.} 340 330 0 0 0.2 0.2 {}
T {tail sinks} -60 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M3 l=1u w=120u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l19 lab=sp}
C {lab_pin.sym} -20 520 0 0 {name=l20 lab=nb}
C {lab_pin.sym} 20 550 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l22 lab=vss}
T {300 uA, 30 x the nb unit} -40 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 520 0 0 {name=M4 l=1u w=120u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 490 0 1 {name=l23 lab=sn}
C {lab_pin.sym} 140 520 0 0 {name=l24 lab=nb}
C {lab_pin.sym} 180 550 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 180 520 0 1 {name=l26 lab=vss}
T {PMOS fold} -60 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M5 l=0.5u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l28 lab=dp}
C {lab_pin.sym} 20 810 0 1 {name=l29 lab=dp}
C {lab_pin.sym} 20 780 0 1 {name=l30 lab=vdd}
T {1.25 uA/um for a low Vsg at slow_cold} -40 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 780 0 0 {name=M6 l=0.5u w=240u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 750 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 140 780 0 0 {name=l32 lab=dn}
C {lab_pin.sym} 180 810 0 1 {name=l33 lab=dn}
C {lab_pin.sym} 180 780 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 780 0 0 {name=M7 l=0.5u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 300 780 0 0 {name=l36 lab=dp}
C {lab_pin.sym} 340 810 0 1 {name=l37 lab=ep}
C {lab_pin.sym} 340 780 0 1 {name=l38 lab=vdd}
T {half copy, 150 uA into the NMOS diode} 280 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 780 0 0 {name=M8 l=0.5u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 750 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 460 780 0 0 {name=l40 lab=dn}
C {lab_pin.sym} 500 810 0 1 {name=l41 lab=en}
C {lab_pin.sym} 500 780 0 1 {name=l42 lab=vdd}
T {NMOS fold, degenerated} -60 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=M9 l=1u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l43 lab=ep}
C {lab_pin.sym} -20 1040 0 0 {name=l44 lab=ep}
C {lab_pin.sym} 20 1070 0 1 {name=l45 lab=rp}
C {lab_pin.sym} 20 1040 0 1 {name=l46 lab=vss}
T {150 uA, 3.1 uA/um} -40 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1040 0 0 {name=M10 l=1u w=48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1010 0 1 {name=l47 lab=en}
C {lab_pin.sym} 140 1040 0 0 {name=l48 lab=en}
C {lab_pin.sym} 180 1070 0 1 {name=l49 lab=rn}
C {lab_pin.sym} 180 1040 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1040 0 0 {name=M11 l=1u w=96u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1010 0 1 {name=l51 lab=outn}
C {lab_pin.sym} 300 1040 0 0 {name=l52 lab=ep}
C {lab_pin.sym} 340 1070 0 1 {name=l53 lab=qp}
C {lab_pin.sym} 340 1040 0 1 {name=l54 lab=vss}
T {twice the diode, 300 uA} 280 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1040 0 0 {name=M12 l=1u w=96u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1010 0 1 {name=l55 lab=outp}
C {lab_pin.sym} 460 1040 0 0 {name=l56 lab=en}
C {lab_pin.sym} 500 1070 0 1 {name=l57 lab=qn}
C {lab_pin.sym} 500 1040 0 1 {name=l58 lab=vss}
T {Each side feeds the opposite output, so the cell does not invert: n1p up raises outp.} 640 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=R2 w=1e-6 l=3.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1270 0 0 {name=l59 lab=rp}
C {lab_pin.sym} 0 1330 0 0 {name=l60 lab=vss}
T {1 k, 0.15 V} -40 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 160 1300 0 0 {name=R3 w=1e-6 l=3.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 1270 0 0 {name=l61 lab=rn}
C {lab_pin.sym} 160 1330 0 0 {name=l62 lab=vss}
C {sg13g2_pr/rppd.sym} 320 1300 0 0 {name=R4 w=1e-6 l=1.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1270 0 0 {name=l63 lab=qp}
C {lab_pin.sym} 320 1330 0 0 {name=l64 lab=vss}
T {510 ohm, half the diode's, so the copy is set by the resistor ratio} 280 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 1300 0 0 {name=R5 w=1e-6 l=1.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 1270 0 0 {name=l65 lab=qn}
C {lab_pin.sym} 480 1330 0 0 {name=l66 lab=vss}
T {common-mode controlled loads} -60 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=M13 l=1u w=192u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} -20 1560 0 0 {name=l68 lab=cmc}
C {lab_pin.sym} 20 1590 0 1 {name=l69 lab=outp}
C {lab_pin.sym} 20 1560 0 1 {name=l70 lab=vdd}
T {0.8 uA/um, the density of the common-mode diode} -40 1605 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1560 0 0 {name=M14 l=1u w=192u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1530 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 140 1560 0 0 {name=l72 lab=cmc}
C {lab_pin.sym} 180 1590 0 1 {name=l73 lab=outn}
C {lab_pin.sym} 180 1560 0 1 {name=l74 lab=vdd}
T {The output sinks 300 uA a side. The rppd loads to vdd in the biquad supply about half and these loads the rest, so no PMOS current source carries signal current on the output node.} 340 1450 0 0 0.2 0.2 {}
T {estimated wire loads} -60 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1820 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1790 0 0 {name=l75 lab=sp}
C {lab_pin.sym} 0 1850 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 1820 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 160 1790 0 0 {name=l77 lab=sn}
C {lab_pin.sym} 160 1850 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 1820 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 320 1790 0 0 {name=l79 lab=dp}
C {lab_pin.sym} 320 1850 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 1820 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 480 1790 0 0 {name=l81 lab=dn}
C {lab_pin.sym} 480 1850 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 1820 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 640 1790 0 0 {name=l83 lab=ep}
C {lab_pin.sym} 640 1850 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1820 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 1790 0 0 {name=l85 lab=en}
C {lab_pin.sym} 800 1850 0 0 {name=l86 lab=vss}
