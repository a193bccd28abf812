v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Choir bias} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=iref}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=en}
C {ipin.sym} -400 -500 0 0 {name=p5 lab=den}
C {opin.sym} -400 -480 0 0 {name=p6 lab=nb}
C {opin.sym} -400 -460 0 0 {name=p7 lab=nbdet}
C {opin.sym} -400 -440 0 0 {name=p8 lab=vgdrv}
T {enable logic} 260 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 320 30 0 0 {name=l3 lab=enb}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=MNEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 90 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 280 120 0 0 {name=l6 lab=en}
C {lab_pin.sym} 320 150 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 120 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 240 0 0 {name=MPDA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 210 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 280 240 0 0 {name=l10 lab=den}
C {lab_pin.sym} 320 270 0 0 {name=l11 lab=detb}
C {lab_pin.sym} 320 240 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 360 0 0 {name=MPDB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 280 360 0 0 {name=l14 lab=en}
C {lab_pin.sym} 320 390 0 0 {name=l15 lab=detb}
C {lab_pin.sym} 320 360 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 480 0 0 {name=MNDA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 450 0 0 {name=l17 lab=detb}
C {lab_pin.sym} 280 480 0 0 {name=l18 lab=den}
C {lab_pin.sym} 320 510 0 0 {name=l19 lab=stack}
C {lab_pin.sym} 320 480 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MNDB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l21 lab=stack}
C {lab_pin.sym} 280 600 0 0 {name=l22 lab=en}
C {lab_pin.sym} 320 630 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l24 lab=vss}
T {reference stack} 560 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MREFTOP l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=iref}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=iref}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=nbref}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vss}
T {cascode level for the sinks below} 660 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=MREF1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 90 0 0 {name=l29 lab=nbref}
C {lab_pin.sym} 580 120 0 0 {name=l30 lab=nbref}
C {lab_pin.sym} 620 150 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 120 0 0 {name=l32 lab=vss}
T {10 uA each, the nb diodes} 660 80 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 240 0 0 {name=MREF2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 210 0 0 {name=l33 lab=nbref}
C {lab_pin.sym} 580 240 0 0 {name=l34 lab=nbref}
C {lab_pin.sym} 620 270 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 620 240 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 360 0 0 {name=MREFOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l37 lab=iref}
C {lab_pin.sym} 580 360 0 0 {name=l38 lab=enb}
C {lab_pin.sym} 620 390 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 360 0 0 {name=l40 lab=vss}
T {takes the bench current while en is low} 660 320 0 0 0.15 0.15 {}
T {nb and nbdet} 860 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNBSW l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l41 lab=nbref}
C {lab_pin.sym} 880 0 0 0 {name=l42 lab=en}
C {lab_pin.sym} 920 30 0 0 {name=l43 lab=nb}
C {lab_pin.sym} 920 0 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=MNBOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 90 0 0 {name=l45 lab=nb}
C {lab_pin.sym} 880 120 0 0 {name=l46 lab=enb}
C {lab_pin.sym} 920 150 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 920 120 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 240 0 0 {name=MPDETINV l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 210 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 880 240 0 0 {name=l50 lab=detb}
C {lab_pin.sym} 920 270 0 0 {name=l51 lab=det}
C {lab_pin.sym} 920 240 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 360 0 0 {name=MNDETINV l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 0 {name=l53 lab=det}
C {lab_pin.sym} 880 360 0 0 {name=l54 lab=detb}
C {lab_pin.sym} 920 390 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 920 360 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 480 0 0 {name=MDETSW l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 450 0 0 {name=l57 lab=nbref}
C {lab_pin.sym} 880 480 0 0 {name=l58 lab=det}
C {lab_pin.sym} 920 510 0 0 {name=l59 lab=nbdet}
C {lab_pin.sym} 920 480 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MNDETOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l61 lab=nbdet}
C {lab_pin.sym} 880 600 0 0 {name=l62 lab=detb}
C {lab_pin.sym} 920 630 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 920 600 0 0 {name=l64 lab=vss}
T {driver gate replica} 1160 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MSINK l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l65 lab=pgate}
C {lab_pin.sym} 1180 0 0 0 {name=l66 lab=nbref}
C {lab_pin.sym} 1220 30 0 0 {name=l67 lab=sinkfoot}
C {lab_pin.sym} 1220 0 0 0 {name=l68 lab=vss}
T {10 uA from the reference} 1260 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 240 0 0 {name=MPDIODE l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 210 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1180 240 0 0 {name=l74 lab=pgate}
C {lab_pin.sym} 1220 270 0 0 {name=l75 lab=pgate}
C {lab_pin.sym} 1220 240 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 360 0 0 {name=MPOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1180 360 0 0 {name=l78 lab=en}
C {lab_pin.sym} 1220 390 0 0 {name=l79 lab=pgate}
C {lab_pin.sym} 1220 360 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 480 0 0 {name=MPGD l=1u w=76u ng=19 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1180 480 0 0 {name=l82 lab=pgate}
C {lab_pin.sym} 1220 510 0 0 {name=l83 lab=vgdrv}
C {lab_pin.sym} 1220 480 0 0 {name=l84 lab=vdd}
T {fixed part, 95 uA} 1260 440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 720 0 0 {name=MGDIN l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 690 0 0 {name=l89 lab=vgdrv}
C {lab_pin.sym} 1180 720 0 0 {name=l90 lab=vgdrv}
C {lab_pin.sym} 1220 750 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1220 720 0 0 {name=l92 lab=vss}
T {copy of the unit input device, diode-connected because a cascode here left the triode region at fast_hot} 1260 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 840 0 0 {name=MGDOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 810 0 0 {name=l93 lab=vgdrv}
C {lab_pin.sym} 1180 840 0 0 {name=l94 lab=enb}
C {lab_pin.sym} 1220 870 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1220 840 0 0 {name=l96 lab=vss}
T {decoupling} 1760 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CNB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l119 lab=nb}
C {lab_pin.sym} 1800 30 0 0 {name=l120 lab=vss}
T {about 0.6 pF} 1860 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 120 0 0 {name=CNBDET model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 90 0 0 {name=l121 lab=nbdet}
C {lab_pin.sym} 1800 150 0 0 {name=l122 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 240 0 0 {name=CGD model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 210 0 0 {name=l123 lab=vgdrv}
C {lab_pin.sym} 1800 270 0 0 {name=l124 lab=vss}
T {about 1.35 pF} 1860 200 0 0 0.15 0.15 {}
T {estimated wire loads} 2060 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=CW0 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l127 lab=enb}
C {lab_pin.sym} 2100 30 0 0 {name=l128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 120 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2100 90 0 0 {name=l129 lab=detb}
C {lab_pin.sym} 2100 150 0 0 {name=l130 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 240 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2100 210 0 0 {name=l131 lab=det}
C {lab_pin.sym} 2100 270 0 0 {name=l132 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 360 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2100 330 0 0 {name=l133 lab=stack}
C {lab_pin.sym} 2100 390 0 0 {name=l134 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 480 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 450 0 0 {name=l135 lab=nbref}
C {lab_pin.sym} 2100 510 0 0 {name=l136 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 720 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 690 0 0 {name=l139 lab=pgate}
C {lab_pin.sym} 2100 750 0 0 {name=l140 lab=vss}
T {estimated wire loads} 2100 2500 0 0 0.2 0.2 {}
T {constant-gm core} 1460 -80 0 0 0.3 0.3 {}
T {Units run on the sum of the fixed part and this constant-gm part. The constant-gm part falls with the rppd corner, while the gain is set mostly by the external 100 ohm, so the fixed part carries two thirds of the current to hold the carrier at slow_cold.} 1540 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MGMA l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l149 lab=gma}
C {lab_pin.sym} 1480 0 0 0 {name=l150 lab=gma}
C {lab_pin.sym} 1520 30 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l152 lab=vss}
T {one finger of the unit input device} 1560 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 120 0 0 {name=MGMB l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 90 0 0 {name=l153 lab=pgm}
C {lab_pin.sym} 1480 120 0 0 {name=l154 lab=gma}
C {lab_pin.sym} 1520 150 0 0 {name=l155 lab=gmsrc}
C {lab_pin.sym} 1520 120 0 0 {name=l156 lab=vss}
T {four times MGMA} 1560 80 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 240 0 0 {name=RGM w=2e-6 l=12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 210 0 0 {name=l157 lab=gmsrc}
C {lab_pin.sym} 1500 270 0 0 {name=l158 lab=vss}
T {1.6 k rppd, so gm tracks the load resistors} 1560 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 360 0 0 {name=MPGA l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 1480 360 0 0 {name=l160 lab=pgm}
C {lab_pin.sym} 1520 390 0 0 {name=l161 lab=gma}
C {lab_pin.sym} 1520 360 0 0 {name=l162 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 480 0 0 {name=MPGB l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 450 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 1480 480 0 0 {name=l164 lab=pgm}
C {lab_pin.sym} 1520 510 0 0 {name=l165 lab=pgm}
C {lab_pin.sym} 1520 480 0 0 {name=l166 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MPGM l=0.5u w=7u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1480 600 0 0 {name=l168 lab=pgm}
C {lab_pin.sym} 1520 630 0 0 {name=l169 lab=vgdrv}
C {lab_pin.sym} 1520 600 0 0 {name=l170 lab=vdd}
T {constant-gm part, 50 uA at tt} 1560 560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 720 0 0 {name=MSTART l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 690 0 0 {name=l171 lab=pgm}
C {lab_pin.sym} 1480 720 0 0 {name=l172 lab=nbref}
C {lab_pin.sym} 1520 750 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 1520 720 0 0 {name=l174 lab=vss}
T {start-up, about 1 uA while en is high} 1560 680 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 840 0 0 {name=MPGOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 810 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 1480 840 0 0 {name=l176 lab=en}
C {lab_pin.sym} 1520 870 0 0 {name=l177 lab=pgm}
C {lab_pin.sym} 1520 840 0 0 {name=l178 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 960 0 0 {name=MGAOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 930 0 0 {name=l179 lab=gma}
C {lab_pin.sym} 1480 960 0 0 {name=l180 lab=enb}
C {lab_pin.sym} 1520 990 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 1520 960 0 0 {name=l182 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 570 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 540 0 0 {name=l183 lab=pgm}
C {lab_pin.sym} 2100 600 0 0 {name=l184 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 810 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2100 780 0 0 {name=l185 lab=gma}
C {lab_pin.sym} 2100 840 0 0 {name=l186 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 930 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2100 900 0 0 {name=l187 lab=gmsrc}
C {lab_pin.sym} 2100 960 0 0 {name=l188 lab=vss}
T {power-down} 2400 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 40 0 0 {name=MSINKF l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 10 0 1 {name=l189 lab=sinkfoot}
C {lab_pin.sym} 2420 40 0 0 {name=l190 lab=en}
C {lab_pin.sym} 2460 70 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 2460 40 0 1 {name=l192 lab=vss}
T {stacks the off replica sink, 0.14 mV at 10 uA} 2400 85 0 0 0.2 0.2 {}
