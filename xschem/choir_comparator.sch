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
C {ipin.sym} -600 -320 0 0 {name=p5 lab=clk}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=cswap}
C {opin.sym} -600 -280 0 0 {name=p7 lab=out}
T {CW capacitors are estimated wire loads of the local nets} -600 -520 0 0 0.2 0.2 {}
T {input order swap} -60 30 0 0 0.2 0.2 {}
T {The held samples sit as low as 0.58 V at slow_cold, where 1u/2u gates had up to 34 kohm and the pair's} -60 50 0 0 0.2 0.2 {}
T {kick at the clock edge settled back through them unequally. At 4u/16u they keep under 7 kohm there.} -60 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=MN_CSWAP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l1 lab=cswap_b}
C {lab_pin.sym} -20 140 0 0 {name=l2 lab=cswap}
C {lab_pin.sym} 20 170 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 140 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 140 0 0 {name=MP_CSWAP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 110 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 240 140 0 0 {name=l6 lab=cswap}
C {lab_pin.sym} 280 170 0 1 {name=l7 lab=cswap_b}
C {lab_pin.sym} 280 140 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 140 0 0 {name=MTN_DP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 110 0 1 {name=l9 lab=ip}
C {lab_pin.sym} 500 140 0 0 {name=l10 lab=cswap_b}
C {lab_pin.sym} 540 170 0 1 {name=l11 lab=inp}
C {lab_pin.sym} 540 140 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 140 0 0 {name=MTP_DP l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 110 0 1 {name=l13 lab=inp}
C {lab_pin.sym} 760 140 0 0 {name=l14 lab=cswap}
C {lab_pin.sym} 800 170 0 1 {name=l15 lab=ip}
C {lab_pin.sym} 800 140 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 140 0 0 {name=MTN_DN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 110 0 1 {name=l17 lab=in}
C {lab_pin.sym} 1020 140 0 0 {name=l18 lab=cswap_b}
C {lab_pin.sym} 1060 170 0 1 {name=l19 lab=inn}
C {lab_pin.sym} 1060 140 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 140 0 0 {name=MTP_DN l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 110 0 1 {name=l21 lab=inn}
C {lab_pin.sym} 1280 140 0 0 {name=l22 lab=cswap}
C {lab_pin.sym} 1320 170 0 1 {name=l23 lab=in}
C {lab_pin.sym} 1320 140 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 140 0 0 {name=MTN_XP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 110 0 1 {name=l25 lab=in}
C {lab_pin.sym} 1540 140 0 0 {name=l26 lab=cswap}
C {lab_pin.sym} 1580 170 0 1 {name=l27 lab=inp}
C {lab_pin.sym} 1580 140 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 140 0 0 {name=MTP_XP l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 110 0 1 {name=l29 lab=inp}
C {lab_pin.sym} 1800 140 0 0 {name=l30 lab=cswap_b}
C {lab_pin.sym} 1840 170 0 1 {name=l31 lab=in}
C {lab_pin.sym} 1840 140 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MTN_XN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=ip}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=cswap}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=inn}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 400 0 0 {name=MTP_XN l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 370 0 1 {name=l37 lab=inn}
C {lab_pin.sym} 240 400 0 0 {name=l38 lab=cswap_b}
C {lab_pin.sym} 280 430 0 1 {name=l39 lab=ip}
C {lab_pin.sym} 280 400 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 520 400 0 0 {name=CW_ip model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 520 370 0 0 {name=l41 lab=ip}
C {lab_pin.sym} 520 430 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 400 0 0 {name=CW_in model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 780 370 0 0 {name=l43 lab=in}
C {lab_pin.sym} 780 430 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 400 0 0 {name=CW_cswap_b model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 370 0 0 {name=l45 lab=cswap_b}
C {lab_pin.sym} 1040 430 0 0 {name=l46 lab=vss}
T {StrongARM latch, precharged while clk is low} -60 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MCLK l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l47 lab=tail}
C {lab_pin.sym} -20 800 0 0 {name=l48 lab=clk}
C {lab_pin.sym} 20 830 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l50 lab=vss}
T {about 7 uA: the pair integrates near weak inversion, for gain ahead of the latch} -40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=MIN_P l=0.5u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 1 {name=l51 lab=xa}
C {lab_pin.sym} 240 800 0 0 {name=l52 lab=ip}
C {lab_pin.sym} 280 830 0 1 {name=l53 lab=tail}
C {lab_pin.sym} 280 800 0 1 {name=l54 lab=vss}
T {48 um2 at l = 0.5 um: twice the gm against the latch offset, at the first cut's gate area} 220 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 800 0 0 {name=MIN_N l=0.5u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 1 {name=l55 lab=xb}
C {lab_pin.sym} 500 800 0 0 {name=l56 lab=in}
C {lab_pin.sym} 540 830 0 1 {name=l57 lab=tail}
C {lab_pin.sym} 540 800 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 800 0 0 {name=MLN_A l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 770 0 1 {name=l59 lab=oa}
C {lab_pin.sym} 760 800 0 0 {name=l60 lab=ob}
C {lab_pin.sym} 800 830 0 1 {name=l61 lab=xa}
C {lab_pin.sym} 800 800 0 1 {name=l62 lab=vss}
T {latch pairs 4 and 6 um2} 740 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 800 0 0 {name=MLN_B l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 1 {name=l63 lab=ob}
C {lab_pin.sym} 1020 800 0 0 {name=l64 lab=oa}
C {lab_pin.sym} 1060 830 0 1 {name=l65 lab=xb}
C {lab_pin.sym} 1060 800 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 800 0 0 {name=MLP_A l=0.5u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1280 800 0 0 {name=l68 lab=ob}
C {lab_pin.sym} 1320 830 0 1 {name=l69 lab=oa}
C {lab_pin.sym} 1320 800 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 800 0 0 {name=MLP_B l=0.5u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 770 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1540 800 0 0 {name=l72 lab=oa}
C {lab_pin.sym} 1580 830 0 1 {name=l73 lab=ob}
C {lab_pin.sym} 1580 800 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 800 0 0 {name=MPR_OA l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 770 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1800 800 0 0 {name=l76 lab=clk}
C {lab_pin.sym} 1840 830 0 1 {name=l77 lab=oa}
C {lab_pin.sym} 1840 800 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1060 0 0 {name=MPR_OB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} -20 1060 0 0 {name=l80 lab=clk}
C {lab_pin.sym} 20 1090 0 1 {name=l81 lab=ob}
C {lab_pin.sym} 20 1060 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1060 0 0 {name=MPR_XA l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1030 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 240 1060 0 0 {name=l84 lab=clk}
C {lab_pin.sym} 280 1090 0 1 {name=l85 lab=xa}
C {lab_pin.sym} 280 1060 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1060 0 0 {name=MPR_XB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1030 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 500 1060 0 0 {name=l88 lab=clk}
C {lab_pin.sym} 540 1090 0 1 {name=l89 lab=xb}
C {lab_pin.sym} 540 1060 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 780 1060 0 0 {name=CW_tail model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 780 1030 0 0 {name=l91 lab=tail}
C {lab_pin.sym} 780 1090 0 0 {name=l92 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 1060 0 0 {name=CW_xa model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 1030 0 0 {name=l93 lab=xa}
C {lab_pin.sym} 1040 1090 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 1060 0 0 {name=CW_xb model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 1030 0 0 {name=l95 lab=xb}
C {lab_pin.sym} 1300 1090 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 1060 0 0 {name=CW_oa model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1560 1030 0 0 {name=l97 lab=oa}
C {lab_pin.sym} 1560 1090 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1820 1060 0 0 {name=CW_ob model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1820 1030 0 0 {name=l99 lab=ob}
C {lab_pin.sym} 1820 1090 0 0 {name=l100 lab=vss}
T {SR latch with a preferred start at out high} -60 1290 0 0 0.2 0.2 {}
T {Equal inverters keep the load on oa and ob independent of the stored state. The q side pulls} -60 1310 0 0 0.2 0.2 {}
T {up and the qb side pulls down harder, so a supply ramp starts the latch at out high, and the} -60 1330 0 0 0.2 0.2 {}
T {nodeset keeps Newton off the metastable point. The first compare overwrites either start.} -60 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1460 0 0 {name=MN_SA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l101 lab=sa}
C {lab_pin.sym} -20 1460 0 0 {name=l102 lab=oa}
C {lab_pin.sym} 20 1490 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 20 1460 0 1 {name=l104 lab=vss}
T {low threshold, set only by a resolved oa} -40 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1460 0 0 {name=MP_SA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1430 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 240 1460 0 0 {name=l106 lab=oa}
C {lab_pin.sym} 280 1490 0 1 {name=l107 lab=sa}
C {lab_pin.sym} 280 1460 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1460 0 0 {name=MN_SB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1430 0 1 {name=l109 lab=sb}
C {lab_pin.sym} 500 1460 0 0 {name=l110 lab=ob}
C {lab_pin.sym} 540 1490 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 540 1460 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1460 0 0 {name=MP_SB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1430 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 760 1460 0 0 {name=l114 lab=ob}
C {lab_pin.sym} 800 1490 0 1 {name=l115 lab=sb}
C {lab_pin.sym} 800 1460 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1460 0 0 {name=MNR_Q l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1430 0 1 {name=l117 lab=q}
C {lab_pin.sym} 1020 1460 0 0 {name=l118 lab=sb}
C {lab_pin.sym} 1060 1490 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1060 1460 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1460 0 0 {name=MNF_Q l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1430 0 1 {name=l121 lab=q}
C {lab_pin.sym} 1280 1460 0 0 {name=l122 lab=qb}
C {lab_pin.sym} 1320 1490 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1320 1460 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1460 0 0 {name=MPR_Q l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1430 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1540 1460 0 0 {name=l126 lab=sb}
C {lab_pin.sym} 1580 1490 0 1 {name=l127 lab=q_mid}
C {lab_pin.sym} 1580 1460 0 1 {name=l128 lab=vdd}
T {2x pull-up sets the start} 1520 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1460 0 0 {name=MPF_Q l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1430 0 1 {name=l129 lab=q_mid}
C {lab_pin.sym} 1800 1460 0 0 {name=l130 lab=qb}
C {lab_pin.sym} 1840 1490 0 1 {name=l131 lab=q}
C {lab_pin.sym} 1840 1460 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1720 0 0 {name=MNS_QB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1690 0 1 {name=l133 lab=qb}
C {lab_pin.sym} -20 1720 0 0 {name=l134 lab=sa}
C {lab_pin.sym} 20 1750 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 20 1720 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1720 0 0 {name=MNF_QB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1690 0 1 {name=l137 lab=qb}
C {lab_pin.sym} 240 1720 0 0 {name=l138 lab=q}
C {lab_pin.sym} 280 1750 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 280 1720 0 1 {name=l140 lab=vss}
T {2x pull-down sets the start} 220 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1720 0 0 {name=MPS_QB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1690 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 500 1720 0 0 {name=l142 lab=sa}
C {lab_pin.sym} 540 1750 0 1 {name=l143 lab=qb_mid}
C {lab_pin.sym} 540 1720 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1720 0 0 {name=MPF_QB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1690 0 1 {name=l145 lab=qb_mid}
C {lab_pin.sym} 760 1720 0 0 {name=l146 lab=q}
C {lab_pin.sym} 800 1750 0 1 {name=l147 lab=qb}
C {lab_pin.sym} 800 1720 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1040 1720 0 0 {name=CW_sa model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1040 1690 0 0 {name=l149 lab=sa}
C {lab_pin.sym} 1040 1750 0 0 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 1720 0 0 {name=CW_sb model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1300 1690 0 0 {name=l151 lab=sb}
C {lab_pin.sym} 1300 1750 0 0 {name=l152 lab=vss}
C {code_shown.sym} 1200 1600 0 0 {name=NODESET only_toplevel=false value=".nodeset v(q)=1 v(qb)=0"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1720 0 0 {name=MN_OUT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1690 0 1 {name=l153 lab=out}
C {lab_pin.sym} 1540 1720 0 0 {name=l154 lab=qb}
C {lab_pin.sym} 1580 1750 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1580 1720 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1720 0 0 {name=MP_OUT l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1690 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1800 1720 0 0 {name=l158 lab=qb}
C {lab_pin.sym} 1840 1750 0 1 {name=l159 lab=out}
C {lab_pin.sym} 1840 1720 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 0 1980 0 0 {name=CW_q model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1950 0 0 {name=l161 lab=q}
C {lab_pin.sym} 0 2010 0 0 {name=l162 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 260 1980 0 0 {name=CW_qb model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 1950 0 0 {name=l163 lab=qb}
C {lab_pin.sym} 260 2010 0 0 {name=l164 lab=vss}
