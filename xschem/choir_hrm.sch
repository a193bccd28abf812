v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Choir harmonic-rejection network} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=fa_p}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=fa_n}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=fb_p}
C {ipin.sym} -400 -500 0 0 {name=p5 lab=fb_n}
C {ipin.sym} -400 -480 0 0 {name=p6 lab=fc_p}
C {ipin.sym} -400 -460 0 0 {name=p7 lab=fc_n}
C {opin.sym} -400 -440 0 0 {name=p8 lab=ga_p}
C {opin.sym} -400 -420 0 0 {name=p9 lab=ga_n}
C {opin.sym} -400 -400 0 0 {name=p10 lab=gb_p}
C {opin.sym} -400 -380 0 0 {name=p11 lab=gb_n}
C {opin.sym} -400 -360 0 0 {name=p12 lab=gc_p}
C {opin.sym} -400 -340 0 0 {name=p13 lab=gc_n}
C {ipin.sym} -400 -320 0 0 {name=p14 lab=l0}
C {ipin.sym} -400 -300 0 0 {name=p15 lab=l1}
C {ipin.sym} -400 -280 0 0 {name=p16 lab=l2}
C {ipin.sym} -400 -260 0 0 {name=p17 lab=l3}
C {ipin.sym} -400 -240 0 0 {name=p18 lab=l4}
C {ipin.sym} -400 -220 0 0 {name=p19 lab=l5}
C {ipin.sym} -400 -200 0 0 {name=p20 lab=l6}
C {ipin.sym} -400 -180 0 0 {name=p21 lab=l7}
T {group a, centred on l7} 260 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=Ra0p0 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l1 lab=fa_p}
C {lab_pin.sym} 300 30 0 0 {name=l2 lab=a0p}
T {unit 6014 ohm, follower output 460 ohm} 360 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 120 0 0 {name=Ra0p1 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 90 0 0 {name=l3 lab=fa_p}
C {lab_pin.sym} 300 150 0 0 {name=l4 lab=a0p}
T {l=0.2u leaves 0.23 V overdrive at the slow_cold peak. Ron is 12 % of a path at tt and 26 % at slow_cold.} 360 230 0 0 0.2 0.2 {}
T {Switches sized for 5 % load the group nodes enough to cost about 4 dB of carrier. The 2:3:2 widths keep the path ratio.} 360 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 240 0 0 {name=Ma0pA l=0.2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 210 0 0 {name=l5 lab=a0p}
C {lab_pin.sym} 280 240 0 0 {name=l6 lab=l6}
C {lab_pin.sym} 320 270 0 0 {name=l7 lab=ga_p}
C {lab_pin.sym} 320 240 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 360 0 0 {name=Ma0pB l=0.2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 0 {name=l9 lab=a0p}
C {lab_pin.sym} 280 360 0 0 {name=l10 lab=l2}
C {lab_pin.sym} 320 390 0 0 {name=l11 lab=ga_n}
C {lab_pin.sym} 320 360 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 480 0 0 {name=CWa0p model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 450 0 0 {name=l13 lab=a0p}
C {lab_pin.sym} 300 510 0 0 {name=l14 lab=vss}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=Ra0n0 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 570 0 0 {name=l15 lab=fa_n}
C {lab_pin.sym} 300 630 0 0 {name=l16 lab=a0n}
C {sg13g2_pr/rppd.sym} 300 720 0 0 {name=Ra0n1 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 690 0 0 {name=l17 lab=fa_n}
C {lab_pin.sym} 300 750 0 0 {name=l18 lab=a0n}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 840 0 0 {name=Ma0nA l=0.2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 810 0 0 {name=l19 lab=a0n}
C {lab_pin.sym} 280 840 0 0 {name=l20 lab=l6}
C {lab_pin.sym} 320 870 0 0 {name=l21 lab=ga_n}
C {lab_pin.sym} 320 840 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 960 0 0 {name=Ma0nB l=0.2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 930 0 0 {name=l23 lab=a0n}
C {lab_pin.sym} 280 960 0 0 {name=l24 lab=l2}
C {lab_pin.sym} 320 990 0 0 {name=l25 lab=ga_p}
C {lab_pin.sym} 320 960 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1080 0 0 {name=CWa0n model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 1050 0 0 {name=l27 lab=a0n}
C {lab_pin.sym} 300 1110 0 0 {name=l28 lab=vss}
C {sg13g2_pr/rppd.sym} 300 1200 0 0 {name=Ra1p0 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1170 0 0 {name=l29 lab=fa_p}
C {lab_pin.sym} 300 1230 0 0 {name=l30 lab=a1p}
C {sg13g2_pr/rppd.sym} 300 1320 0 0 {name=Ra1p1 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1290 0 0 {name=l31 lab=fa_p}
C {lab_pin.sym} 300 1350 0 0 {name=l32 lab=a1p}
C {sg13g2_pr/rppd.sym} 300 1440 0 0 {name=Ra1p2 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1410 0 0 {name=l33 lab=fa_p}
C {lab_pin.sym} 300 1470 0 0 {name=l34 lab=a1p}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1560 0 0 {name=Ma1pA l=0.2u w=7.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1530 0 0 {name=l35 lab=a1p}
C {lab_pin.sym} 280 1560 0 0 {name=l36 lab=l7}
C {lab_pin.sym} 320 1590 0 0 {name=l37 lab=ga_p}
C {lab_pin.sym} 320 1560 0 0 {name=l38 lab=vss}
T {3 units} 360 1520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1680 0 0 {name=Ma1pB l=0.2u w=7.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1650 0 0 {name=l39 lab=a1p}
C {lab_pin.sym} 280 1680 0 0 {name=l40 lab=l3}
C {lab_pin.sym} 320 1710 0 0 {name=l41 lab=ga_n}
C {lab_pin.sym} 320 1680 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1800 0 0 {name=CWa1p model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 1770 0 0 {name=l43 lab=a1p}
C {lab_pin.sym} 300 1830 0 0 {name=l44 lab=vss}
C {sg13g2_pr/rppd.sym} 300 1920 0 0 {name=Ra1n0 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1890 0 0 {name=l45 lab=fa_n}
C {lab_pin.sym} 300 1950 0 0 {name=l46 lab=a1n}
C {sg13g2_pr/rppd.sym} 300 2040 0 0 {name=Ra1n1 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2010 0 0 {name=l47 lab=fa_n}
C {lab_pin.sym} 300 2070 0 0 {name=l48 lab=a1n}
C {sg13g2_pr/rppd.sym} 300 2160 0 0 {name=Ra1n2 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2130 0 0 {name=l49 lab=fa_n}
C {lab_pin.sym} 300 2190 0 0 {name=l50 lab=a1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2280 0 0 {name=Ma1nA l=0.2u w=7.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2250 0 0 {name=l51 lab=a1n}
C {lab_pin.sym} 280 2280 0 0 {name=l52 lab=l7}
C {lab_pin.sym} 320 2310 0 0 {name=l53 lab=ga_n}
C {lab_pin.sym} 320 2280 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2400 0 0 {name=Ma1nB l=0.2u w=7.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2370 0 0 {name=l55 lab=a1n}
C {lab_pin.sym} 280 2400 0 0 {name=l56 lab=l3}
C {lab_pin.sym} 320 2430 0 0 {name=l57 lab=ga_p}
C {lab_pin.sym} 320 2400 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=CWa1n model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l59 lab=a1n}
C {lab_pin.sym} 600 30 0 0 {name=l60 lab=vss}
C {sg13g2_pr/rppd.sym} 600 120 0 0 {name=Ra2p0 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 90 0 0 {name=l61 lab=fa_p}
C {lab_pin.sym} 600 150 0 0 {name=l62 lab=a2p}
C {sg13g2_pr/rppd.sym} 600 240 0 0 {name=Ra2p1 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 210 0 0 {name=l63 lab=fa_p}
C {lab_pin.sym} 600 270 0 0 {name=l64 lab=a2p}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 360 0 0 {name=Ma2pA l=0.2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l65 lab=a2p}
C {lab_pin.sym} 580 360 0 0 {name=l66 lab=l0}
C {lab_pin.sym} 620 390 0 0 {name=l67 lab=ga_p}
C {lab_pin.sym} 620 360 0 0 {name=l68 lab=vss}
T {2 units} 660 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 480 0 0 {name=Ma2pB l=0.2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 450 0 0 {name=l69 lab=a2p}
C {lab_pin.sym} 580 480 0 0 {name=l70 lab=l4}
C {lab_pin.sym} 620 510 0 0 {name=l71 lab=ga_n}
C {lab_pin.sym} 620 480 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=CWa2p model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l73 lab=a2p}
C {lab_pin.sym} 600 630 0 0 {name=l74 lab=vss}
C {sg13g2_pr/rppd.sym} 600 720 0 0 {name=Ra2n0 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 690 0 0 {name=l75 lab=fa_n}
C {lab_pin.sym} 600 750 0 0 {name=l76 lab=a2n}
C {sg13g2_pr/rppd.sym} 600 840 0 0 {name=Ra2n1 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 810 0 0 {name=l77 lab=fa_n}
C {lab_pin.sym} 600 870 0 0 {name=l78 lab=a2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 960 0 0 {name=Ma2nA l=0.2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l79 lab=a2n}
C {lab_pin.sym} 580 960 0 0 {name=l80 lab=l0}
C {lab_pin.sym} 620 990 0 0 {name=l81 lab=ga_n}
C {lab_pin.sym} 620 960 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1080 0 0 {name=Ma2nB l=0.2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1050 0 0 {name=l83 lab=a2n}
C {lab_pin.sym} 580 1080 0 0 {name=l84 lab=l4}
C {lab_pin.sym} 620 1110 0 0 {name=l85 lab=ga_p}
C {lab_pin.sym} 620 1080 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=CWa2n model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l87 lab=a2n}
C {lab_pin.sym} 600 1230 0 0 {name=l88 lab=vss}
T {group b, centred on l0} 860 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=Rb0p0 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l89 lab=fb_p}
C {lab_pin.sym} 900 30 0 0 {name=l90 lab=b0p}
C {sg13g2_pr/rppd.sym} 900 120 0 0 {name=Rb0p1 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 90 0 0 {name=l91 lab=fb_p}
C {lab_pin.sym} 900 150 0 0 {name=l92 lab=b0p}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 240 0 0 {name=Mb0pA l=0.2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 210 0 0 {name=l93 lab=b0p}
C {lab_pin.sym} 880 240 0 0 {name=l94 lab=l7}
C {lab_pin.sym} 920 270 0 0 {name=l95 lab=gb_p}
C {lab_pin.sym} 920 240 0 0 {name=l96 lab=vss}
T {2 units} 960 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 360 0 0 {name=Mb0pB l=0.2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 0 {name=l97 lab=b0p}
C {lab_pin.sym} 880 360 0 0 {name=l98 lab=l3}
C {lab_pin.sym} 920 390 0 0 {name=l99 lab=gb_n}
C {lab_pin.sym} 920 360 0 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 480 0 0 {name=CWb0p model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 450 0 0 {name=l101 lab=b0p}
C {lab_pin.sym} 900 510 0 0 {name=l102 lab=vss}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=Rb0n0 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 570 0 0 {name=l103 lab=fb_n}
C {lab_pin.sym} 900 630 0 0 {name=l104 lab=b0n}
C {sg13g2_pr/rppd.sym} 900 720 0 0 {name=Rb0n1 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 690 0 0 {name=l105 lab=fb_n}
C {lab_pin.sym} 900 750 0 0 {name=l106 lab=b0n}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 840 0 0 {name=Mb0nA l=0.2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 810 0 0 {name=l107 lab=b0n}
C {lab_pin.sym} 880 840 0 0 {name=l108 lab=l7}
C {lab_pin.sym} 920 870 0 0 {name=l109 lab=gb_n}
C {lab_pin.sym} 920 840 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 960 0 0 {name=Mb0nB l=0.2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 930 0 0 {name=l111 lab=b0n}
C {lab_pin.sym} 880 960 0 0 {name=l112 lab=l3}
C {lab_pin.sym} 920 990 0 0 {name=l113 lab=gb_p}
C {lab_pin.sym} 920 960 0 0 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1080 0 0 {name=CWb0n model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 1050 0 0 {name=l115 lab=b0n}
C {lab_pin.sym} 900 1110 0 0 {name=l116 lab=vss}
C {sg13g2_pr/rppd.sym} 900 1200 0 0 {name=Rb1p0 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1170 0 0 {name=l117 lab=fb_p}
C {lab_pin.sym} 900 1230 0 0 {name=l118 lab=b1p}
C {sg13g2_pr/rppd.sym} 900 1320 0 0 {name=Rb1p1 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1290 0 0 {name=l119 lab=fb_p}
C {lab_pin.sym} 900 1350 0 0 {name=l120 lab=b1p}
C {sg13g2_pr/rppd.sym} 900 1440 0 0 {name=Rb1p2 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1410 0 0 {name=l121 lab=fb_p}
C {lab_pin.sym} 900 1470 0 0 {name=l122 lab=b1p}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1560 0 0 {name=Mb1pA l=0.2u w=7.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1530 0 0 {name=l123 lab=b1p}
C {lab_pin.sym} 880 1560 0 0 {name=l124 lab=l0}
C {lab_pin.sym} 920 1590 0 0 {name=l125 lab=gb_p}
C {lab_pin.sym} 920 1560 0 0 {name=l126 lab=vss}
T {3 units} 960 1520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1680 0 0 {name=Mb1pB l=0.2u w=7.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1650 0 0 {name=l127 lab=b1p}
C {lab_pin.sym} 880 1680 0 0 {name=l128 lab=l4}
C {lab_pin.sym} 920 1710 0 0 {name=l129 lab=gb_n}
C {lab_pin.sym} 920 1680 0 0 {name=l130 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1800 0 0 {name=CWb1p model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 1770 0 0 {name=l131 lab=b1p}
C {lab_pin.sym} 900 1830 0 0 {name=l132 lab=vss}
C {sg13g2_pr/rppd.sym} 900 1920 0 0 {name=Rb1n0 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1890 0 0 {name=l133 lab=fb_n}
C {lab_pin.sym} 900 1950 0 0 {name=l134 lab=b1n}
C {sg13g2_pr/rppd.sym} 900 2040 0 0 {name=Rb1n1 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2010 0 0 {name=l135 lab=fb_n}
C {lab_pin.sym} 900 2070 0 0 {name=l136 lab=b1n}
C {sg13g2_pr/rppd.sym} 900 2160 0 0 {name=Rb1n2 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2130 0 0 {name=l137 lab=fb_n}
C {lab_pin.sym} 900 2190 0 0 {name=l138 lab=b1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2280 0 0 {name=Mb1nA l=0.2u w=7.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2250 0 0 {name=l139 lab=b1n}
C {lab_pin.sym} 880 2280 0 0 {name=l140 lab=l0}
C {lab_pin.sym} 920 2310 0 0 {name=l141 lab=gb_n}
C {lab_pin.sym} 920 2280 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2400 0 0 {name=Mb1nB l=0.2u w=7.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2370 0 0 {name=l143 lab=b1n}
C {lab_pin.sym} 880 2400 0 0 {name=l144 lab=l4}
C {lab_pin.sym} 920 2430 0 0 {name=l145 lab=gb_p}
C {lab_pin.sym} 920 2400 0 0 {name=l146 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=CWb1n model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l147 lab=b1n}
C {lab_pin.sym} 1200 30 0 0 {name=l148 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 120 0 0 {name=Rb2p0 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 90 0 0 {name=l149 lab=fb_p}
C {lab_pin.sym} 1200 150 0 0 {name=l150 lab=b2p}
C {sg13g2_pr/rppd.sym} 1200 240 0 0 {name=Rb2p1 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 210 0 0 {name=l151 lab=fb_p}
C {lab_pin.sym} 1200 270 0 0 {name=l152 lab=b2p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 360 0 0 {name=Mb2pA l=0.2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l153 lab=b2p}
C {lab_pin.sym} 1180 360 0 0 {name=l154 lab=l1}
C {lab_pin.sym} 1220 390 0 0 {name=l155 lab=gb_p}
C {lab_pin.sym} 1220 360 0 0 {name=l156 lab=vss}
T {2 units} 1260 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 480 0 0 {name=Mb2pB l=0.2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l157 lab=b2p}
C {lab_pin.sym} 1180 480 0 0 {name=l158 lab=l5}
C {lab_pin.sym} 1220 510 0 0 {name=l159 lab=gb_n}
C {lab_pin.sym} 1220 480 0 0 {name=l160 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=CWb2p model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l161 lab=b2p}
C {lab_pin.sym} 1200 630 0 0 {name=l162 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 720 0 0 {name=Rb2n0 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 690 0 0 {name=l163 lab=fb_n}
C {lab_pin.sym} 1200 750 0 0 {name=l164 lab=b2n}
C {sg13g2_pr/rppd.sym} 1200 840 0 0 {name=Rb2n1 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 810 0 0 {name=l165 lab=fb_n}
C {lab_pin.sym} 1200 870 0 0 {name=l166 lab=b2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 960 0 0 {name=Mb2nA l=0.2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l167 lab=b2n}
C {lab_pin.sym} 1180 960 0 0 {name=l168 lab=l1}
C {lab_pin.sym} 1220 990 0 0 {name=l169 lab=gb_n}
C {lab_pin.sym} 1220 960 0 0 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1080 0 0 {name=Mb2nB l=0.2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1050 0 0 {name=l171 lab=b2n}
C {lab_pin.sym} 1180 1080 0 0 {name=l172 lab=l5}
C {lab_pin.sym} 1220 1110 0 0 {name=l173 lab=gb_p}
C {lab_pin.sym} 1220 1080 0 0 {name=l174 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=CWb2n model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l175 lab=b2n}
C {lab_pin.sym} 1200 1230 0 0 {name=l176 lab=vss}
T {group c, centred on l1} 1460 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=Rc0p0 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l177 lab=fc_p}
C {lab_pin.sym} 1500 30 0 0 {name=l178 lab=c0p}
C {sg13g2_pr/rppd.sym} 1500 120 0 0 {name=Rc0p1 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 90 0 0 {name=l179 lab=fc_p}
C {lab_pin.sym} 1500 150 0 0 {name=l180 lab=c0p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 240 0 0 {name=Mc0pA l=0.2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 210 0 0 {name=l181 lab=c0p}
C {lab_pin.sym} 1480 240 0 0 {name=l182 lab=l0}
C {lab_pin.sym} 1520 270 0 0 {name=l183 lab=gc_p}
C {lab_pin.sym} 1520 240 0 0 {name=l184 lab=vss}
T {2 units} 1560 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 360 0 0 {name=Mc0pB l=0.2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 0 {name=l185 lab=c0p}
C {lab_pin.sym} 1480 360 0 0 {name=l186 lab=l4}
C {lab_pin.sym} 1520 390 0 0 {name=l187 lab=gc_n}
C {lab_pin.sym} 1520 360 0 0 {name=l188 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 480 0 0 {name=CWc0p model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 450 0 0 {name=l189 lab=c0p}
C {lab_pin.sym} 1500 510 0 0 {name=l190 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 600 0 0 {name=Rc0n0 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 570 0 0 {name=l191 lab=fc_n}
C {lab_pin.sym} 1500 630 0 0 {name=l192 lab=c0n}
C {sg13g2_pr/rppd.sym} 1500 720 0 0 {name=Rc0n1 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 690 0 0 {name=l193 lab=fc_n}
C {lab_pin.sym} 1500 750 0 0 {name=l194 lab=c0n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 840 0 0 {name=Mc0nA l=0.2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 810 0 0 {name=l195 lab=c0n}
C {lab_pin.sym} 1480 840 0 0 {name=l196 lab=l0}
C {lab_pin.sym} 1520 870 0 0 {name=l197 lab=gc_n}
C {lab_pin.sym} 1520 840 0 0 {name=l198 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 960 0 0 {name=Mc0nB l=0.2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 930 0 0 {name=l199 lab=c0n}
C {lab_pin.sym} 1480 960 0 0 {name=l200 lab=l4}
C {lab_pin.sym} 1520 990 0 0 {name=l201 lab=gc_p}
C {lab_pin.sym} 1520 960 0 0 {name=l202 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1080 0 0 {name=CWc0n model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 1050 0 0 {name=l203 lab=c0n}
C {lab_pin.sym} 1500 1110 0 0 {name=l204 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 1200 0 0 {name=Rc1p0 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1170 0 0 {name=l205 lab=fc_p}
C {lab_pin.sym} 1500 1230 0 0 {name=l206 lab=c1p}
C {sg13g2_pr/rppd.sym} 1500 1320 0 0 {name=Rc1p1 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1290 0 0 {name=l207 lab=fc_p}
C {lab_pin.sym} 1500 1350 0 0 {name=l208 lab=c1p}
C {sg13g2_pr/rppd.sym} 1500 1440 0 0 {name=Rc1p2 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1410 0 0 {name=l209 lab=fc_p}
C {lab_pin.sym} 1500 1470 0 0 {name=l210 lab=c1p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1560 0 0 {name=Mc1pA l=0.2u w=7.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1530 0 0 {name=l211 lab=c1p}
C {lab_pin.sym} 1480 1560 0 0 {name=l212 lab=l1}
C {lab_pin.sym} 1520 1590 0 0 {name=l213 lab=gc_p}
C {lab_pin.sym} 1520 1560 0 0 {name=l214 lab=vss}
T {3 units} 1560 1520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1680 0 0 {name=Mc1pB l=0.2u w=7.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1650 0 0 {name=l215 lab=c1p}
C {lab_pin.sym} 1480 1680 0 0 {name=l216 lab=l5}
C {lab_pin.sym} 1520 1710 0 0 {name=l217 lab=gc_n}
C {lab_pin.sym} 1520 1680 0 0 {name=l218 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1800 0 0 {name=CWc1p model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1500 1770 0 0 {name=l219 lab=c1p}
C {lab_pin.sym} 1500 1830 0 0 {name=l220 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 1920 0 0 {name=Rc1n0 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1890 0 0 {name=l221 lab=fc_n}
C {lab_pin.sym} 1500 1950 0 0 {name=l222 lab=c1n}
C {sg13g2_pr/rppd.sym} 1500 2040 0 0 {name=Rc1n1 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 2010 0 0 {name=l223 lab=fc_n}
C {lab_pin.sym} 1500 2070 0 0 {name=l224 lab=c1n}
C {sg13g2_pr/rppd.sym} 1500 2160 0 0 {name=Rc1n2 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 2130 0 0 {name=l225 lab=fc_n}
C {lab_pin.sym} 1500 2190 0 0 {name=l226 lab=c1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2280 0 0 {name=Mc1nA l=0.2u w=7.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2250 0 0 {name=l227 lab=c1n}
C {lab_pin.sym} 1480 2280 0 0 {name=l228 lab=l1}
C {lab_pin.sym} 1520 2310 0 0 {name=l229 lab=gc_n}
C {lab_pin.sym} 1520 2280 0 0 {name=l230 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2400 0 0 {name=Mc1nB l=0.2u w=7.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 0 {name=l231 lab=c1n}
C {lab_pin.sym} 1480 2400 0 0 {name=l232 lab=l5}
C {lab_pin.sym} 1520 2430 0 0 {name=l233 lab=gc_p}
C {lab_pin.sym} 1520 2400 0 0 {name=l234 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=CWc1n model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l235 lab=c1n}
C {lab_pin.sym} 1800 30 0 0 {name=l236 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 120 0 0 {name=Rc2p0 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 90 0 0 {name=l237 lab=fc_p}
C {lab_pin.sym} 1800 150 0 0 {name=l238 lab=c2p}
C {sg13g2_pr/rppd.sym} 1800 240 0 0 {name=Rc2p1 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 210 0 0 {name=l239 lab=fc_p}
C {lab_pin.sym} 1800 270 0 0 {name=l240 lab=c2p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 360 0 0 {name=Mc2pA l=0.2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 330 0 0 {name=l241 lab=c2p}
C {lab_pin.sym} 1780 360 0 0 {name=l242 lab=l2}
C {lab_pin.sym} 1820 390 0 0 {name=l243 lab=gc_p}
C {lab_pin.sym} 1820 360 0 0 {name=l244 lab=vss}
T {2 units} 1860 320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 480 0 0 {name=Mc2pB l=0.2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 450 0 0 {name=l245 lab=c2p}
C {lab_pin.sym} 1780 480 0 0 {name=l246 lab=l6}
C {lab_pin.sym} 1820 510 0 0 {name=l247 lab=gc_n}
C {lab_pin.sym} 1820 480 0 0 {name=l248 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 600 0 0 {name=CWc2p model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l249 lab=c2p}
C {lab_pin.sym} 1800 630 0 0 {name=l250 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 720 0 0 {name=Rc2n0 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 690 0 0 {name=l251 lab=fc_n}
C {lab_pin.sym} 1800 750 0 0 {name=l252 lab=c2n}
C {sg13g2_pr/rppd.sym} 1800 840 0 0 {name=Rc2n1 w=1e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 810 0 0 {name=l253 lab=fc_n}
C {lab_pin.sym} 1800 870 0 0 {name=l254 lab=c2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 960 0 0 {name=Mc2nA l=0.2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 930 0 0 {name=l255 lab=c2n}
C {lab_pin.sym} 1780 960 0 0 {name=l256 lab=l2}
C {lab_pin.sym} 1820 990 0 0 {name=l257 lab=gc_n}
C {lab_pin.sym} 1820 960 0 0 {name=l258 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1080 0 0 {name=Mc2nB l=0.2u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1050 0 0 {name=l259 lab=c2n}
C {lab_pin.sym} 1780 1080 0 0 {name=l260 lab=l6}
C {lab_pin.sym} 1820 1110 0 0 {name=l261 lab=gc_p}
C {lab_pin.sym} 1820 1080 0 0 {name=l262 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1200 0 0 {name=CWc2n model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 0 {name=l263 lab=c2n}
C {lab_pin.sym} 1800 1230 0 0 {name=l264 lab=vss}
T {dummies on odd phases} 2060 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MD1p l=0.2u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l265 lab=fb_p}
C {lab_pin.sym} 2080 0 0 0 {name=l266 lab=l1}
C {lab_pin.sym} 2120 30 0 0 {name=l267 lab=fb_p}
C {lab_pin.sym} 2120 0 0 0 {name=l268 lab=vss}
T {half unit} 2160 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 120 0 0 {name=MD1n l=0.2u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 90 0 0 {name=l269 lab=fb_n}
C {lab_pin.sym} 2080 120 0 0 {name=l270 lab=l1}
C {lab_pin.sym} 2120 150 0 0 {name=l271 lab=fb_n}
C {lab_pin.sym} 2120 120 0 0 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 240 0 0 {name=MD3p l=0.2u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 210 0 0 {name=l273 lab=fb_p}
C {lab_pin.sym} 2080 240 0 0 {name=l274 lab=l3}
C {lab_pin.sym} 2120 270 0 0 {name=l275 lab=fb_p}
C {lab_pin.sym} 2120 240 0 0 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 360 0 0 {name=MD3n l=0.2u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 330 0 0 {name=l277 lab=fb_n}
C {lab_pin.sym} 2080 360 0 0 {name=l278 lab=l3}
C {lab_pin.sym} 2120 390 0 0 {name=l279 lab=fb_n}
C {lab_pin.sym} 2120 360 0 0 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 480 0 0 {name=MD5p l=0.2u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 450 0 0 {name=l281 lab=fb_p}
C {lab_pin.sym} 2080 480 0 0 {name=l282 lab=l5}
C {lab_pin.sym} 2120 510 0 0 {name=l283 lab=fb_p}
C {lab_pin.sym} 2120 480 0 0 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MD5n l=0.2u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l285 lab=fb_n}
C {lab_pin.sym} 2080 600 0 0 {name=l286 lab=l5}
C {lab_pin.sym} 2120 630 0 0 {name=l287 lab=fb_n}
C {lab_pin.sym} 2120 600 0 0 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 720 0 0 {name=MD7p l=0.2u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 690 0 0 {name=l289 lab=fb_p}
C {lab_pin.sym} 2080 720 0 0 {name=l290 lab=l7}
C {lab_pin.sym} 2120 750 0 0 {name=l291 lab=fb_p}
C {lab_pin.sym} 2120 720 0 0 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 840 0 0 {name=MD7n l=0.2u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 810 0 0 {name=l293 lab=fb_n}
C {lab_pin.sym} 2080 840 0 0 {name=l294 lab=l7}
C {lab_pin.sym} 2120 870 0 0 {name=l295 lab=fb_n}
C {lab_pin.sym} 2120 840 0 0 {name=l296 lab=vss}
T {Odd phases carry 10 units of path weight and even phases 11 once the Q channel} 2140 1100 0 0 0.2 0.2 {}
T {is added two phases on, so one unit of switch per odd pin and channel fills them.} 2140 1130 0 0 0.2 0.2 {}
T {estimated wire loads} 2360 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2400 0 0 0 {name=CWFap model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l297 lab=fa_p}
C {lab_pin.sym} 2400 30 0 0 {name=l298 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 120 0 0 {name=CWGap model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 90 0 0 {name=l299 lab=ga_p}
C {lab_pin.sym} 2400 150 0 0 {name=l300 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 240 0 0 {name=CWFan model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 210 0 0 {name=l301 lab=fa_n}
C {lab_pin.sym} 2400 270 0 0 {name=l302 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 360 0 0 {name=CWGan model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 330 0 0 {name=l303 lab=ga_n}
C {lab_pin.sym} 2400 390 0 0 {name=l304 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 480 0 0 {name=CWFbp model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 450 0 0 {name=l305 lab=fb_p}
C {lab_pin.sym} 2400 510 0 0 {name=l306 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 600 0 0 {name=CWGbp model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 570 0 0 {name=l307 lab=gb_p}
C {lab_pin.sym} 2400 630 0 0 {name=l308 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 720 0 0 {name=CWFbn model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 690 0 0 {name=l309 lab=fb_n}
C {lab_pin.sym} 2400 750 0 0 {name=l310 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 840 0 0 {name=CWGbn model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 810 0 0 {name=l311 lab=gb_n}
C {lab_pin.sym} 2400 870 0 0 {name=l312 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 960 0 0 {name=CWFcp model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 930 0 0 {name=l313 lab=fc_p}
C {lab_pin.sym} 2400 990 0 0 {name=l314 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 1080 0 0 {name=CWGcp model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 1050 0 0 {name=l315 lab=gc_p}
C {lab_pin.sym} 2400 1110 0 0 {name=l316 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 1200 0 0 {name=CWFcn model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 1170 0 0 {name=l317 lab=fc_n}
C {lab_pin.sym} 2400 1230 0 0 {name=l318 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 1320 0 0 {name=CWGcn model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 1290 0 0 {name=l319 lab=gc_n}
C {lab_pin.sym} 2400 1350 0 0 {name=l320 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 1440 0 0 {name=CWL0 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2400 1410 0 0 {name=l321 lab=l0}
C {lab_pin.sym} 2400 1470 0 0 {name=l322 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 1560 0 0 {name=CWL1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2400 1530 0 0 {name=l323 lab=l1}
C {lab_pin.sym} 2400 1590 0 0 {name=l324 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 1680 0 0 {name=CWL2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2400 1650 0 0 {name=l325 lab=l2}
C {lab_pin.sym} 2400 1710 0 0 {name=l326 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 1800 0 0 {name=CWL3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2400 1770 0 0 {name=l327 lab=l3}
C {lab_pin.sym} 2400 1830 0 0 {name=l328 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 1920 0 0 {name=CWL4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2400 1890 0 0 {name=l329 lab=l4}
C {lab_pin.sym} 2400 1950 0 0 {name=l330 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 2040 0 0 {name=CWL5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2400 2010 0 0 {name=l331 lab=l5}
C {lab_pin.sym} 2400 2070 0 0 {name=l332 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 2160 0 0 {name=CWL6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2400 2130 0 0 {name=l333 lab=l6}
C {lab_pin.sym} 2400 2190 0 0 {name=l334 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 2280 0 0 {name=CWL7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2400 2250 0 0 {name=l335 lab=l7}
C {lab_pin.sym} 2400 2310 0 0 {name=l336 lab=vss}
