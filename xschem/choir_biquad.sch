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
C {iopin.sym} -600 -280 0 0 {name=p7 lab=n1p}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=n1n}
C {ipin.sym} -600 -240 0 0 {name=p9 lab=bw0}
C {ipin.sym} -600 -220 0 0 {name=p10 lab=bw1}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=bw2}
C {ipin.sym} -600 -180 0 0 {name=p12 lab=bw3}
C {ipin.sym} -600 -160 0 0 {name=p13 lab=nb}
C {opin.sym} -600 -140 0 0 {name=p14 lab=cmo1}
C {ipin.sym} -600 -120 0 0 {name=p15 lab=cml1}
C {opin.sym} -600 -100 0 0 {name=p16 lab=cmo2}
C {ipin.sym} -600 -80 0 0 {name=p17 lab=cml2}
T {Gm1 and Gm2 invert and Gm3 does not, so Gm1 takes crossed inputs and Gm2 and Gm3 straight ones. Node 1 then follows the input in phase at DC.} -60 -130 0 0 0.2 0.2 {}
T {integrating node 1} -60 150 0 0 0.2 0.2 {}
C {xschem/choir_gm_in.sym} 0 260 0 0 {name=x1}
C {lab_pin.sym} -80 260 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} -80 280 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -80 300 0 0 {name=l20 lab=inn}
C {lab_pin.sym} -80 320 0 0 {name=l21 lab=inp}
C {lab_pin.sym} -80 340 0 0 {name=l22 lab=n1p}
C {lab_pin.sym} -80 360 0 0 {name=l23 lab=n1n}
C {lab_pin.sym} -80 380 0 0 {name=l24 lab=cml1}
C {lab_pin.sym} -80 400 0 0 {name=l25 lab=nb}
C {lab_pin.sym} -80 420 0 0 {name=l169 lab=enable}
T {Gm1, input} -80 200 0 0 0.2 0.2 {}
C {xschem/choir_gm.sym} 400 260 0 0 {name=x2}
C {lab_pin.sym} 320 260 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 320 280 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l28 lab=outp}
C {lab_pin.sym} 320 320 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 320 340 0 0 {name=l30 lab=n1p}
C {lab_pin.sym} 320 360 0 0 {name=l31 lab=n1n}
C {lab_pin.sym} 320 380 0 0 {name=l32 lab=cml1}
C {lab_pin.sym} 320 400 0 0 {name=l33 lab=nb}
C {lab_pin.sym} 320 420 0 0 {name=l170 lab=enable}
T {Gm2, feedback} 320 200 0 0 0.2 0.2 {}
C {xschem/choir_capbank.sym} 800 260 0 0 {name=x5}
C {lab_pin.sym} 720 260 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 720 280 0 0 {name=l35 lab=n1p}
C {lab_pin.sym} 720 300 0 0 {name=l36 lab=n1n}
C {lab_pin.sym} 720 320 0 0 {name=l37 lab=bw0}
C {lab_pin.sym} 720 340 0 0 {name=l38 lab=bw1}
C {lab_pin.sym} 720 360 0 0 {name=l39 lab=bw2}
C {lab_pin.sym} 720 380 0 0 {name=l40 lab=bw3}
T {C1} 720 200 0 0 0.2 0.2 {}
C {xschem/choir_cmfb.sym} 1600 260 0 0 {name=x8}
C {lab_pin.sym} 1520 260 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1520 280 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1520 300 0 0 {name=l50 lab=n1p}
C {lab_pin.sym} 1520 320 0 0 {name=l51 lab=n1n}
C {lab_pin.sym} 1520 340 0 0 {name=l52 lab=cmo1}
C {lab_pin.sym} 1520 360 0 0 {name=l53 lab=nb}
C {lab_pin.sym} 1520 380 0 0 {name=l103 lab=cmref}
C {lab_pin.sym} 1520 400 0 0 {name=l172 lab=enable}
T {node 1 common mode} 1520 200 0 0 0.2 0.2 {}
T {integrating node 2, output} -60 710 0 0 0.2 0.2 {}
C {xschem/choir_gm_fwd.sym} 0 820 0 0 {name=x3}
C {lab_pin.sym} -80 820 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} -80 840 0 0 {name=l55 lab=vss}
C {lab_pin.sym} -80 860 0 0 {name=l56 lab=n1p}
C {lab_pin.sym} -80 880 0 0 {name=l57 lab=n1n}
C {lab_pin.sym} -80 900 0 0 {name=l58 lab=outp}
C {lab_pin.sym} -80 920 0 0 {name=l59 lab=outn}
C {lab_pin.sym} -80 940 0 0 {name=l60 lab=cml2}
C {lab_pin.sym} -80 960 0 0 {name=l61 lab=nb}
C {lab_pin.sym} -80 980 0 0 {name=l171 lab=enable}
T {Gm3, folded} -80 760 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 860 0 0 {name=R1 w=1e-6 l=13.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 830 0 0 {name=l62 lab=gm4top}
C {lab_pin.sym} 360 890 0 0 {name=l63 lab=outp}
C {sg13g2_pr/rppd.sym} 520 860 0 0 {name=R2 w=1e-6 l=13.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 830 0 0 {name=l64 lab=gm4top}
C {lab_pin.sym} 520 890 0 0 {name=l65 lab=outn}
T {3.6 k to vdd} 340 905 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 860 0 0 {name=R4 w=1e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 830 0 0 {name=l101 lab=outp}
C {lab_pin.sym} 680 890 0 0 {name=l102 lab=outn}
T {8.8 k across, the rest of Gm4 without common-mode load} 660 905 0 0 0.2 0.2 {}
T {Gm4, damping and half the output supply} 320 760 0 0 0.2 0.2 {}
T {A resistor with its input on its own node is Gm4 = 1 / R exactly. It stays linear over the whole swing and feeds about half the current Gm3 sinks, which no PMOS source could do within the 0.23 V above the output peak at slow_cold.} 320 940 0 0 0.2 0.2 {}
C {xschem/choir_capbank.sym} 800 820 0 0 {name=x7}
C {lab_pin.sym} 720 820 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 720 840 0 0 {name=l71 lab=outp}
C {lab_pin.sym} 720 860 0 0 {name=l72 lab=outn}
C {lab_pin.sym} 720 880 0 0 {name=l73 lab=bw0}
C {lab_pin.sym} 720 900 0 0 {name=l74 lab=bw1}
C {lab_pin.sym} 720 920 0 0 {name=l75 lab=bw2}
C {lab_pin.sym} 720 940 0 0 {name=l76 lab=bw3}
T {C2 = C1, Q = 0.707 with Gm2 Gm3 = Gm4^2 / 2} 720 760 0 0 0.2 0.2 {}
C {xschem/choir_cmfb.sym} 1200 820 0 0 {name=x9}
C {lab_pin.sym} 1120 820 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1120 840 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1120 860 0 0 {name=l79 lab=outp}
C {lab_pin.sym} 1120 880 0 0 {name=l80 lab=outn}
C {lab_pin.sym} 1120 900 0 0 {name=l81 lab=cmo2}
C {lab_pin.sym} 1120 920 0 0 {name=l82 lab=nb}
C {lab_pin.sym} 1120 940 0 0 {name=l104 lab=cmref}
C {lab_pin.sym} 1120 960 0 0 {name=l173 lab=enable}
T {node 2 common mode} 1120 760 0 0 0.2 0.2 {}
T {input shunt} 400 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 440 1380 0 0 {name=R3 w=1e-6 l=3.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 1350 0 0 {name=l99 lab=inp}
C {lab_pin.sym} 440 1410 0 0 {name=l100 lab=icm}
T {2 x 0.85 k, passes 0.63 of the swing of the 500 ohm sources to the Gm1 gates} 420 1425 0 0 0.2 0.2 {}
T {node 1 trim} -60 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1380 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1350 0 0 {name=l83 lab=n1p}
C {lab_pin.sym} 0 1410 0 0 {name=l84 lab=vss}
T {1.35 pF MIM} -40 1425 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 160 1380 0 0 {name=C2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 1350 0 0 {name=l85 lab=n1n}
C {lab_pin.sym} 160 1410 0 0 {name=l86 lab=vss}
T {estimated wire loads} -60 1530 0 0 0.2 0.2 {}
T {estimated wire loads, routes across the capacitor array} -60 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1640 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1610 0 0 {name=l87 lab=n1p}
C {lab_pin.sym} 0 1670 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 1640 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 160 1610 0 0 {name=l89 lab=n1n}
C {lab_pin.sym} 160 1670 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 1640 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 320 1610 0 0 {name=l91 lab=outp}
C {lab_pin.sym} 320 1670 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 1640 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 480 1610 0 0 {name=l93 lab=outn}
C {lab_pin.sym} 480 1670 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 1640 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 640 1610 0 0 {name=l95 lab=cml1}
C {lab_pin.sym} 640 1670 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1640 0 0 {name=C8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 1610 0 0 {name=l97 lab=cml2}
C {lab_pin.sym} 800 1670 0 0 {name=l98 lab=vss}
C {sg13g2_pr/rppd.sym} 600 1380 0 0 {name=R5 w=1e-6 l=3.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1350 0 0 {name=l105 lab=icm}
C {lab_pin.sym} 600 1410 0 0 {name=l106 lab=inn}
T {The midpoint icm is the input common mode, which the DAC holds at 0.70 V. Both common-mode loops take it as their reference.} 720 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M1 l=10.5u w=10.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l107 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l108 lab=n1p}
C {lab_pin.sym} 20 1230 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1200 0 0 {name=M2 l=10.5u w=10.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1170 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 140 1200 0 0 {name=l112 lab=n1n}
C {lab_pin.sym} 180 1230 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 180 1200 0 1 {name=l114 lab=vss}
T {MOS gate, inverted at 0.70 V} -40 1245 0 0 0.2 0.2 {}
T {Node 1 takes part of its capacitance from MOS gates, as the output takes its own from followers and fold devices. With MIM alone on node 1, Q at code 0 followed the MIM corner from 0.655 to 0.785.} -60 1100 0 0 0.2 0.2 {}
T {reference gate} -60 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=M3 l=50u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} -20 1900 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 20 1930 0 1 {name=l117 lab=stb}
C {lab_pin.sym} 20 1900 0 1 {name=l118 lab=vdd}
T {weak pull-up, under 1 uA} -40 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1900 0 0 {name=M4 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1870 0 1 {name=l119 lab=stb}
C {lab_pin.sym} 140 1900 0 0 {name=l120 lab=nb}
C {lab_pin.sym} 180 1930 0 1 {name=l121 lab=stbfoot}
C {lab_pin.sym} 180 1900 0 1 {name=l122 lab=vss}
T {pulls stb low while nb is up, 1 um so that it leaks little with nb at 0 V} 120 1945 0 0 0.2 0.2 {}
T {pass, no DC current} 600 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1900 0 0 {name=M8 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1870 0 1 {name=l135 lab=cmref}
C {lab_pin.sym} 780 1900 0 0 {name=l136 lab=stb}
C {lab_pin.sym} 820 1930 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 820 1900 0 1 {name=l138 lab=vss}
T {pull-down with en low} 760 1945 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1900 0 0 {name=C9 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1870 0 0 {name=l139 lab=cmref}
C {lab_pin.sym} 960 1930 0 0 {name=l140 lab=vss}
T {0.1 pF} 920 1945 0 0 0.2 0.2 {}
T {With en low nb falls, stb rises and the reference is cut from the input and pulled to ground. Held at the input common mode, the error pairs stayed on through their sink leakage and raised node 1 to 0.75 V, which added 5 uA of leakage a biquad at fast_hot.} 1100 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 1640 0 0 {name=C10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 960 1610 0 0 {name=l141 lab=stb}
C {lab_pin.sym} 960 1670 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1900 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1870 0 1 {name=l145 lab=icm}
C {lab_pin.sym} 620 1900 0 0 {name=l146 lab=stb}
C {lab_pin.sym} 660 1930 0 1 {name=l147 lab=cmref}
C {lab_pin.sym} 660 1900 0 1 {name=l148 lab=vdd}
T {power-down} 2400 1700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 1800 0 0 {name=M30 l=0.5u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 1770 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 2420 1800 0 0 {name=l150 lab=disable}
C {lab_pin.sym} 2460 1830 0 1 {name=l151 lab=gm4top}
C {lab_pin.sym} 2460 1800 0 1 {name=l152 lab=vdd}
T {cuts the Gm4 resistors from vdd, carries only their common-mode current, 17 mV at 270 uA} 2400 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 2000 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 1970 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 2420 2000 0 0 {name=l154 lab=stb}
C {lab_pin.sym} 2460 2030 0 1 {name=l155 lab=enable}
C {lab_pin.sym} 2460 2000 0 1 {name=l156 lab=vdd}
T {enable for the cells, and a buffer so that the large head gate does not slow stb} 2400 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2000 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1970 0 1 {name=l157 lab=enable}
C {lab_pin.sym} 2580 2000 0 0 {name=l158 lab=stb}
C {lab_pin.sym} 2620 2030 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 2620 2000 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 2200 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 2170 0 1 {name=l161 lab=n1p}
C {lab_pin.sym} 2420 2200 0 0 {name=l162 lab=disable}
C {lab_pin.sym} 2460 2230 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 2460 2200 0 1 {name=l164 lab=vss}
T {node 1 to ground, so the Gm3 input devices are off} 2400 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2200 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 2170 0 1 {name=l165 lab=n1n}
C {lab_pin.sym} 2580 2200 0 0 {name=l166 lab=disable}
C {lab_pin.sym} 2620 2230 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2620 2200 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 2000 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 1970 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 2740 2000 0 0 {name=l175 lab=enable}
C {lab_pin.sym} 2780 2030 0 1 {name=l176 lab=disable}
C {lab_pin.sym} 2780 2000 0 1 {name=l177 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 2000 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2940 1970 0 1 {name=l178 lab=disable}
C {lab_pin.sym} 2900 2000 0 0 {name=l179 lab=enable}
C {lab_pin.sym} 2940 2030 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 2940 2000 0 1 {name=l181 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 2200 0 0 {name=M37 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 2170 0 1 {name=l182 lab=stbfoot}
C {lab_pin.sym} 2740 2200 0 0 {name=l183 lab=nb}
C {lab_pin.sym} 2780 2230 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 2780 2200 0 1 {name=l185 lab=vss}
T {stacked under M4, so that the pair leaks a third as much with nb at 0 V} 2720 2245 0 0 0.2 0.2 {}
