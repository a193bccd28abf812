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
T {rfp load, 8 x 3.2 k} 260 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RP0 w=2e-6 l=23.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 300 30 0 0 {name=l2 lab=rfp}
T {400 ohm a side, so two thirds of the signal current reaches the 100 ohm load. The bleed carries most of the DC.} 360 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 120 0 0 {name=RP1 w=2e-6 l=23.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 90 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 300 150 0 0 {name=l4 lab=rfp}
C {sg13g2_pr/rppd.sym} 300 240 0 0 {name=RP2 w=2e-6 l=23.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 210 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 300 270 0 0 {name=l6 lab=rfp}
C {sg13g2_pr/rppd.sym} 300 360 0 0 {name=RP3 w=2e-6 l=23.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 330 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 300 390 0 0 {name=l8 lab=rfp}
C {sg13g2_pr/rppd.sym} 300 480 0 0 {name=RP4 w=2e-6 l=23.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 450 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 300 510 0 0 {name=l10 lab=rfp}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=RP5 w=2e-6 l=23.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 570 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 300 630 0 0 {name=l12 lab=rfp}
C {sg13g2_pr/rppd.sym} 300 720 0 0 {name=RP6 w=2e-6 l=23.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 690 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 300 750 0 0 {name=l14 lab=rfp}
C {sg13g2_pr/rppd.sym} 300 840 0 0 {name=RP7 w=2e-6 l=23.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 810 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 300 870 0 0 {name=l16 lab=rfp}
T {rfn load, 8 x 3.2 k} 560 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RN0 w=2e-6 l=23.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 600 30 0 0 {name=l18 lab=rfn}
C {sg13g2_pr/rppd.sym} 600 120 0 0 {name=RN1 w=2e-6 l=23.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 90 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 600 150 0 0 {name=l20 lab=rfn}
C {sg13g2_pr/rppd.sym} 600 240 0 0 {name=RN2 w=2e-6 l=23.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 210 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 600 270 0 0 {name=l22 lab=rfn}
C {sg13g2_pr/rppd.sym} 600 360 0 0 {name=RN3 w=2e-6 l=23.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 330 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 600 390 0 0 {name=l24 lab=rfn}
C {sg13g2_pr/rppd.sym} 600 480 0 0 {name=RN4 w=2e-6 l=23.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 450 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 600 510 0 0 {name=l26 lab=rfn}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RN5 w=2e-6 l=23.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 600 630 0 0 {name=l28 lab=rfn}
C {sg13g2_pr/rppd.sym} 600 720 0 0 {name=RN6 w=2e-6 l=23.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 690 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 600 750 0 0 {name=l30 lab=rfn}
C {sg13g2_pr/rppd.sym} 600 840 0 0 {name=RN7 w=2e-6 l=23.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 810 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 600 870 0 0 {name=l32 lab=rfn}
T {cascode bias} 860 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 360 0 0 {name=MCAS l=0.3u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 0 {name=l45 lab=vcas}
C {lab_pin.sym} 880 360 0 0 {name=l46 lab=vcas}
C {lab_pin.sym} 920 390 0 0 {name=l47 lab=vrep}
C {lab_pin.sym} 920 360 0 0 {name=l48 lab=vss}
T {unit cascode density at tt} 960 320 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 480 0 0 {name=RREP w=0.5e-6 l=64e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 450 0 0 {name=l49 lab=vrep}
C {lab_pin.sym} 900 510 0 0 {name=l50 lab=vrepb}
T {33 k, input device Vds about 0.38 V at tt} 960 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 600 0 0 {name=CCAS model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l51 lab=vcas}
C {lab_pin.sym} 900 630 0 0 {name=l52 lab=vss}
T {RF ground for the cascode gates} 960 560 0 0 0.15 0.15 {}
T {estimated wire loads} 1160 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1200 120 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 90 0 0 {name=l55 lab=vrep}
C {lab_pin.sym} 1200 150 0 0 {name=l56 lab=vss}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RTOP w=0.5e-6 l=50e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l57 lab=divtop}
C {lab_pin.sym} 900 30 0 0 {name=l58 lab=vcas}
T {Fed from vdd rather than a mirror, so the input device Vds rises with the supply at fast_hot, where its current is largest} 960 -40 0 0 0.15 0.15 {}
T {common-mode bleed} 1460 -80 0 0 0.3 0.3 {}
T {The bleed gates sit at the output common mode less 0.15 V, so at DC the pair acts as a diode load that sets the drop to about 0.5 V. RSP and RSN cancel the differential signal at cmg, which leaves the bleed a current source for the signal.} 1540 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MBP l=0.25u w=192u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l60 lab=cmg}
C {lab_pin.sym} 1520 30 0 0 {name=l61 lab=rfp}
C {lab_pin.sym} 1520 0 0 0 {name=l62 lab=vdd}
T {l=0.25u: at l=0.13u its output conductance added 3 dB of IM3} 1560 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 120 0 0 {name=MBN l=0.25u w=192u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 90 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1480 120 0 0 {name=l64 lab=cmg}
C {lab_pin.sym} 1520 150 0 0 {name=l65 lab=rfn}
C {lab_pin.sym} 1520 120 0 0 {name=l66 lab=vdd}
C {sg13g2_pr/rppd.sym} 1500 240 0 0 {name=RSP w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 210 0 0 {name=l67 lab=rfp}
C {lab_pin.sym} 1500 270 0 0 {name=l68 lab=cmg}
T {10 k} 1560 200 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 360 0 0 {name=RSN w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 330 0 0 {name=l69 lab=rfn}
C {lab_pin.sym} 1500 390 0 0 {name=l70 lab=cmg}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 480 0 0 {name=MSH l=1u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 450 0 0 {name=l71 lab=cmg}
C {lab_pin.sym} 1480 480 0 0 {name=l72 lab=nb}
C {lab_pin.sym} 1520 510 0 0 {name=l73 lab=shfoot}
C {lab_pin.sym} 1520 480 0 0 {name=l74 lab=vss}
T {30 uA through the sense resistors, the 0.15 V shift} 1560 440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 600 0 0 {name=CCM model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1500 630 0 0 {name=l76 lab=cmg}
T {about 2.4 pF, the dominant pole of the common-mode loop} 1560 560 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l77 lab=cmg}
C {lab_pin.sym} 1200 30 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 720 0 0 {name=MEN l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 690 0 0 {name=l79 lab=vrepb}
C {lab_pin.sym} 880 720 0 0 {name=l80 lab=nb}
C {lab_pin.sym} 920 750 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 920 720 0 0 {name=l82 lab=vss}
T {opens the RTOP branch while en is low, since nb is then at vss} 960 680 0 0 0.15 0.15 {}
T {power-down} 1760 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M30 l=50u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1780 0 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 1820 30 0 1 {name=l85 lab=sense}
C {lab_pin.sym} 1820 0 0 1 {name=l86 lab=vdd}
T {weak pull-up, about 0.2 uA} 1760 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 0 0 0 {name=M31 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -30 0 1 {name=l87 lab=sense}
C {lab_pin.sym} 1940 0 0 0 {name=l88 lab=nb}
C {lab_pin.sym} 1980 30 0 1 {name=l89 lab=sensefoot}
C {lab_pin.sym} 1980 0 0 1 {name=l90 lab=vss}
T {nb mirror, pulls sense low while nb is up} 1920 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1780 200 0 0 {name=l92 lab=sense}
C {lab_pin.sym} 1820 230 0 1 {name=l93 lab=on}
C {lab_pin.sym} 1820 200 0 1 {name=l94 lab=vdd}
T {buffers for the switch gates} 1760 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 200 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 170 0 1 {name=l95 lab=on}
C {lab_pin.sym} 1940 200 0 0 {name=l96 lab=sense}
C {lab_pin.sym} 1980 230 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1980 200 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=M34 l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1780 400 0 0 {name=l100 lab=off}
C {lab_pin.sym} 1820 430 0 1 {name=l101 lab=divtop}
C {lab_pin.sym} 1820 400 0 1 {name=l102 lab=vdd}
T {cuts the cascode divider, 2 mV at 12 uA, so vcas falls by 1.4 mV} 1760 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 400 0 0 {name=M35 l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 370 0 1 {name=l103 lab=shfoot}
C {lab_pin.sym} 1940 400 0 0 {name=l104 lab=on}
C {lab_pin.sym} 1980 430 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1980 400 0 1 {name=l106 lab=vss}
T {stacks the off common-mode sink, 0.7 mV at 43 uA} 1920 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 200 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 170 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 2100 200 0 0 {name=l108 lab=on}
C {lab_pin.sym} 2140 230 0 1 {name=l109 lab=off}
C {lab_pin.sym} 2140 200 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 200 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 170 0 1 {name=l111 lab=off}
C {lab_pin.sym} 2260 200 0 0 {name=l112 lab=on}
C {lab_pin.sym} 2300 230 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 2300 200 0 1 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 0 0 0 {name=M38 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 -30 0 1 {name=l115 lab=sensefoot}
C {lab_pin.sym} 2420 0 0 0 {name=l116 lab=nb}
C {lab_pin.sym} 2460 30 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 2460 0 0 1 {name=l118 lab=vss}
T {stacked under the nb mirror, which then leaks a third as much} 2400 45 0 0 0.2 0.2 {}
