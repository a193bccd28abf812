v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Choir follower pair} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -500 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -480 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -460 0 0 {name=p7 lab=nb}
T {followers} 260 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1 l=1u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l1 lab=head}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 320 30 0 0 {name=l3 lab=outp}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=vss}
T {240 uA, output 0.38 V at tt} 360 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=M2 l=1u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 90 0 0 {name=l5 lab=head}
C {lab_pin.sym} 280 120 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 320 150 0 0 {name=l7 lab=outn}
C {lab_pin.sym} 320 120 0 0 {name=l8 lab=vss}
T {sinks} 560 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=1u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {24 x nb, 240 uA} 660 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=M4 l=1u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 90 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 580 120 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 620 150 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 120 0 0 {name=l16 lab=vss}
T {2fLO reservoir} 860 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 900 30 0 0 {name=l18 lab=outn}
T {Supplies the 2fLO current pulses of the network, so the followers carry only its baseband load} 960 -40 0 0 0.15 0.15 {}
T {power-down} 1160 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M5 l=50u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 1220 30 0 1 {name=l21 lab=sense}
C {lab_pin.sym} 1220 0 0 1 {name=l22 lab=vdd}
T {weak pull-up, about 0.2 uA} 1160 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 0 0 0 {name=M6 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 1 {name=l23 lab=sense}
C {lab_pin.sym} 1340 0 0 0 {name=l24 lab=nb}
C {lab_pin.sym} 1380 30 0 1 {name=l25 lab=sensefoot}
C {lab_pin.sym} 1380 0 0 1 {name=l26 lab=vss}
T {nb mirror, about 0.6 uA with M12, pulls sense low while nb is up} 1320 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M7 l=0.5u w=64u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l28 lab=off}
C {lab_pin.sym} 1220 230 0 1 {name=l29 lab=head}
C {lab_pin.sym} 1220 200 0 1 {name=l30 lab=vdd}
T {head switch, 59 mV at 490 uA, where the follower drains have 0.6 V to spare} 1160 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 0 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 -30 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1500 0 0 0 {name=l32 lab=sense}
C {lab_pin.sym} 1540 30 0 1 {name=l33 lab=on}
C {lab_pin.sym} 1540 0 0 1 {name=l34 lab=vdd}
T {buffers for the head gate} 1480 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l35 lab=on}
C {lab_pin.sym} 1660 0 0 0 {name=l36 lab=sense}
C {lab_pin.sym} 1700 30 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1700 0 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 200 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 170 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1500 200 0 0 {name=l40 lab=on}
C {lab_pin.sym} 1540 230 0 1 {name=l41 lab=off}
C {lab_pin.sym} 1540 200 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 200 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l43 lab=off}
C {lab_pin.sym} 1660 200 0 0 {name=l44 lab=on}
C {lab_pin.sym} 1700 230 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1700 200 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 0 0 0 {name=M12 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 -30 0 1 {name=l47 lab=sensefoot}
C {lab_pin.sym} 1820 0 0 0 {name=l48 lab=nb}
C {lab_pin.sym} 1860 30 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1860 0 0 1 {name=l50 lab=vss}
T {stacked under the nb mirror, which then leaks a third as much} 1800 45 0 0 0.2 0.2 {}
