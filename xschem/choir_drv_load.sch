v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Choir driver load} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=rfp}
C {iopin.sym} -400 -520 0 0 {name=p4 lab=rfn}
C {ipin.sym} -400 -500 0 0 {name=p5 lab=nb}
C {opin.sym} -400 -480 0 0 {name=p6 lab=vcas}
T {rfp load, 8 x 800 ohm} 260 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RP0 w=2e-6 l=5.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 300 30 0 0 {name=l2 lab=rfp}
T {0.43 mA, 0.21 mA/um} 360 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 120 0 0 {name=RP1 w=2e-6 l=5.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 90 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 300 150 0 0 {name=l4 lab=rfp}
C {sg13g2_pr/rppd.sym} 300 240 0 0 {name=RP2 w=2e-6 l=5.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 210 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 300 270 0 0 {name=l6 lab=rfp}
C {sg13g2_pr/rppd.sym} 300 360 0 0 {name=RP3 w=2e-6 l=5.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 330 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 300 390 0 0 {name=l8 lab=rfp}
C {sg13g2_pr/rppd.sym} 300 480 0 0 {name=RP4 w=2e-6 l=5.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 450 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 300 510 0 0 {name=l10 lab=rfp}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=RP5 w=2e-6 l=5.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 570 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 300 630 0 0 {name=l12 lab=rfp}
C {sg13g2_pr/rppd.sym} 300 720 0 0 {name=RP6 w=2e-6 l=5.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 690 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 300 750 0 0 {name=l14 lab=rfp}
C {sg13g2_pr/rppd.sym} 300 840 0 0 {name=RP7 w=2e-6 l=5.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 810 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 300 870 0 0 {name=l16 lab=rfp}
T {rfn load, 8 x 800 ohm} 560 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RN0 w=2e-6 l=5.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 600 30 0 0 {name=l18 lab=rfn}
C {sg13g2_pr/rppd.sym} 600 120 0 0 {name=RN1 w=2e-6 l=5.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 90 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 600 150 0 0 {name=l20 lab=rfn}
C {sg13g2_pr/rppd.sym} 600 240 0 0 {name=RN2 w=2e-6 l=5.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 210 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 600 270 0 0 {name=l22 lab=rfn}
C {sg13g2_pr/rppd.sym} 600 360 0 0 {name=RN3 w=2e-6 l=5.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 330 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 600 390 0 0 {name=l24 lab=rfn}
C {sg13g2_pr/rppd.sym} 600 480 0 0 {name=RN4 w=2e-6 l=5.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 450 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 600 510 0 0 {name=l26 lab=rfn}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RN5 w=2e-6 l=5.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 600 630 0 0 {name=l28 lab=rfn}
C {sg13g2_pr/rppd.sym} 600 720 0 0 {name=RN6 w=2e-6 l=5.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 690 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 600 750 0 0 {name=l30 lab=rfn}
C {sg13g2_pr/rppd.sym} 600 840 0 0 {name=RN7 w=2e-6 l=5.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 810 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 600 870 0 0 {name=l32 lab=rfn}
T {cascode bias} 860 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MSINK l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l33 lab=pgate}
C {lab_pin.sym} 880 0 0 0 {name=l34 lab=nb}
C {lab_pin.sym} 920 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l36 lab=vss}
T {11.6 uA at Vds 0.7 V} 960 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 120 0 0 {name=MPDIODE l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 90 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 880 120 0 0 {name=l38 lab=pgate}
C {lab_pin.sym} 920 150 0 0 {name=l39 lab=pgate}
C {lab_pin.sym} 920 120 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 240 0 0 {name=MPOUT l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 210 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 880 240 0 0 {name=l42 lab=pgate}
C {lab_pin.sym} 920 270 0 0 {name=l43 lab=vcas}
C {lab_pin.sym} 920 240 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 360 0 0 {name=MCAS l=0.3u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 0 {name=l45 lab=vcas}
C {lab_pin.sym} 880 360 0 0 {name=l46 lab=vcas}
C {lab_pin.sym} 920 390 0 0 {name=l47 lab=vrep}
C {lab_pin.sym} 920 360 0 0 {name=l48 lab=vss}
T {unit cascode at 1/10 size} 960 320 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 480 0 0 {name=RREP w=0.5e-6 l=64e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 450 0 0 {name=l49 lab=vrep}
C {lab_pin.sym} 900 510 0 0 {name=l50 lab=vss}
T {33 k, input device Vds about 0.38 V} 960 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 600 0 0 {name=CCAS model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l51 lab=vcas}
C {lab_pin.sym} 900 630 0 0 {name=l52 lab=vss}
T {RF ground for the cascode gates} 960 560 0 0 0.15 0.15 {}
T {estimated wire loads} 1160 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l53 lab=pgate}
C {lab_pin.sym} 1200 30 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 120 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 90 0 0 {name=l55 lab=vrep}
C {lab_pin.sym} 1200 150 0 0 {name=l56 lab=vss}
