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
T {input pair} -60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M1 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=outp}
C {lab_pin.sym} -20 260 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 20 290 0 1 {name=l11 lab=sp}
C {lab_pin.sym} 20 260 0 1 {name=l12 lab=vss}
T {3.9 uA/um, so gm is several times 2 / R} -40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 260 0 0 {name=M2 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 230 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 140 260 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 180 290 0 1 {name=l15 lab=sn}
C {lab_pin.sym} 180 260 0 1 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 320 260 0 0 {name=R1 w=1e-6 l=36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 230 0 0 {name=l17 lab=sp}
C {lab_pin.sym} 320 290 0 0 {name=l18 lab=sn}
T {9.5 k, I R 1.5 V against 0.08 V a tone} 280 305 0 0 0.2 0.2 {}
T {The 1.7 k shunt across the biquad input passes 0.63 of the source swing to these gates. Gm1 is about twice Gm2, so the biquad gains about 1 dB and its sinks keep their headroom at slow_cold.} 340 330 0 0 0.2 0.2 {}
T {tail sinks} -60 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M3 l=2u w=90u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l19 lab=sp}
C {lab_pin.sym} -20 520 0 0 {name=l20 lab=nb}
C {lab_pin.sym} 20 550 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l22 lab=vss}
T {155 uA, l = 2 um for half the mismatch current of l = 1 um} -40 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 520 0 0 {name=M4 l=2u w=90u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 490 0 1 {name=l23 lab=sn}
C {lab_pin.sym} 140 520 0 0 {name=l24 lab=nb}
C {lab_pin.sym} 180 550 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 180 520 0 1 {name=l26 lab=vss}
T {fixed loads} -60 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M5 l=1u w=130u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l28 lab=vpb}
C {lab_pin.sym} 20 810 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 20 780 0 1 {name=l30 lab=vdd}
T {125 uA, 8.1 x the bias diode} -40 825 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 780 0 0 {name=M6 l=1u w=130u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 750 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 140 780 0 0 {name=l32 lab=vpb}
C {lab_pin.sym} 180 810 0 1 {name=l33 lab=outn}
C {lab_pin.sym} 180 780 0 1 {name=l34 lab=vdd}
T {About four fifths of the tail current comes from fixed loads and the rest from the controlled ones. The small controlled share keeps the node-1 loop's phase margin, and the trim below covers the spread of the fixed part over the corners.} 340 670 0 0 0.2 0.2 {}
T {common-mode controlled loads} -60 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M7 l=1u w=41u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} -20 1040 0 0 {name=l36 lab=cmc}
C {lab_pin.sym} 20 1070 0 1 {name=l37 lab=outp}
C {lab_pin.sym} 20 1040 0 1 {name=l38 lab=vdd}
T {32 uA, 0.8 uA/um, the common-mode diode's density} -40 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1040 0 0 {name=M8 l=1u w=41u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1010 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 140 1040 0 0 {name=l40 lab=cmc}
C {lab_pin.sym} 180 1070 0 1 {name=l41 lab=outn}
C {lab_pin.sym} 180 1040 0 1 {name=l42 lab=vdd}
T {load bias} -60 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M9 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l43 lab=vpb}
C {lab_pin.sym} -20 1300 0 0 {name=l44 lab=nb}
C {lab_pin.sym} 20 1330 0 1 {name=l45 lab=vpbfoot}
C {lab_pin.sym} 20 1300 0 1 {name=l46 lab=vss}
T {10 uA from nb} -40 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1300 0 0 {name=M10 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1270 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 140 1300 0 0 {name=l48 lab=vpb}
C {lab_pin.sym} 180 1330 0 1 {name=l49 lab=vpb}
C {lab_pin.sym} 180 1300 0 1 {name=l50 lab=vdd}
T {12 to 14 uA with the trim} 120 1345 0 0 0.2 0.2 {}
T {estimated wire loads} -60 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1560 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1530 0 0 {name=l51 lab=sp}
C {lab_pin.sym} 0 1590 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 1560 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 160 1530 0 0 {name=l53 lab=sn}
C {lab_pin.sym} 160 1590 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 1560 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 320 1530 0 0 {name=l55 lab=vpb}
C {lab_pin.sym} 320 1590 0 0 {name=l56 lab=vss}
T {common-mode trim of the fixed loads} -60 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=M11 l=1u w=2.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} -20 1820 0 0 {name=l58 lab=cmc}
C {lab_pin.sym} 20 1850 0 1 {name=l59 lab=vi}
C {lab_pin.sym} 20 1820 0 1 {name=l60 lab=vdd}
T {2.1 uA, copy of the common-mode diode} -40 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1820 0 0 {name=M12 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1790 0 1 {name=l61 lab=vi}
C {lab_pin.sym} 140 1820 0 0 {name=l62 lab=nb}
C {lab_pin.sym} 180 1850 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 180 1820 0 1 {name=l64 lab=vss}
T {sink from nb} 120 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 1820 0 0 {name=C4 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1790 0 0 {name=l65 lab=vi}
C {lab_pin.sym} 320 1850 0 0 {name=l66 lab=vss}
T {2.4 pF} 280 1865 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1820 0 0 {name=M13 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1790 0 1 {name=l67 lab=vpb}
C {lab_pin.sym} 460 1820 0 0 {name=l68 lab=vi}
C {lab_pin.sym} 500 1850 0 1 {name=l69 lab=vpbfoot}
C {lab_pin.sym} 500 1820 0 1 {name=l70 lab=vss}
T {2 to 4 uA into the bias diode} 440 1865 0 0 0.2 0.2 {}
T {The copy of the common-mode diode current charges vi against a fixed sink, so vi integrates the common-mode error and adds current to the bias diode of the fixed loads. The loop settles where the controlled loads carry their nominal share. With the fast loop alone node 1 spread over 60 mV across the crossed corners. The integrator's gain is kept low, so its zero stays well below the node-1 loop's crossing at code 15.} 640 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 480 1560 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 480 1530 0 0 {name=l71 lab=vi}
C {lab_pin.sym} 480 1590 0 0 {name=l72 lab=vss}
T {power-down} 2400 150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 260 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 230 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2420 260 0 0 {name=l74 lab=enable}
C {lab_pin.sym} 2460 290 0 1 {name=l75 lab=vpb}
C {lab_pin.sym} 2460 260 0 1 {name=l76 lab=vdd}
T {holds the load gates at vdd while disabled} 2400 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 260 0 0 {name=M31 l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 230 0 1 {name=l77 lab=vpbfoot}
C {lab_pin.sym} 2580 260 0 0 {name=l78 lab=enable}
C {lab_pin.sym} 2620 290 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2620 260 0 1 {name=l80 lab=vss}
T {stacks the off reference sink, 14 ohm, so the 10 uA reference moves by 0.3 %} 2560 305 0 0 0.2 0.2 {}
