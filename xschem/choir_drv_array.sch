v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Choir driver array} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=vcas}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=rfp}
C {iopin.sym} -400 -520 0 0 {name=p4 lab=rfn}
C {ipin.sym} -400 -500 0 0 {name=p5 lab=ia_p}
C {ipin.sym} -400 -480 0 0 {name=p6 lab=ia_n}
C {ipin.sym} -400 -460 0 0 {name=p7 lab=ib_p}
C {ipin.sym} -400 -440 0 0 {name=p8 lab=ib_n}
C {ipin.sym} -400 -420 0 0 {name=p9 lab=ic_p}
C {ipin.sym} -400 -400 0 0 {name=p10 lab=ic_n}
C {ipin.sym} -400 -380 0 0 {name=p11 lab=qa_p}
C {ipin.sym} -400 -360 0 0 {name=p12 lab=qa_n}
C {ipin.sym} -400 -340 0 0 {name=p13 lab=qb_p}
C {ipin.sym} -400 -320 0 0 {name=p14 lab=qb_n}
C {ipin.sym} -400 -300 0 0 {name=p15 lab=qc_p}
C {ipin.sym} -400 -280 0 0 {name=p16 lab=qc_n}
T {I group a} 260 -80 0 0 0.3 0.3 {}
C {xschem/choir_drv_unit.sym} 300 0 0 0 {name=xia0}
C {lab_pin.sym} 240 -50 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 240 -30 0 0 {name=l2 lab=ia_p}
C {lab_pin.sym} 240 -10 0 0 {name=l3 lab=ia_n}
C {lab_pin.sym} 240 10 0 0 {name=l4 lab=vcas}
C {lab_pin.sym} 240 30 0 0 {name=l5 lab=rfp}
C {lab_pin.sym} 240 50 0 0 {name=l6 lab=rfn}
C {xschem/choir_drv_unit.sym} 300 180 0 0 {name=xia1}
C {lab_pin.sym} 240 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 240 150 0 0 {name=l8 lab=ia_p}
C {lab_pin.sym} 240 170 0 0 {name=l9 lab=ia_n}
C {lab_pin.sym} 240 190 0 0 {name=l10 lab=vcas}
C {lab_pin.sym} 240 210 0 0 {name=l11 lab=rfp}
C {lab_pin.sym} 240 230 0 0 {name=l12 lab=rfn}
C {xschem/choir_drv_unit.sym} 300 360 0 0 {name=xia2}
C {lab_pin.sym} 240 310 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 240 330 0 0 {name=l14 lab=ia_p}
C {lab_pin.sym} 240 350 0 0 {name=l15 lab=ia_n}
C {lab_pin.sym} 240 370 0 0 {name=l16 lab=vcas}
C {lab_pin.sym} 240 390 0 0 {name=l17 lab=rfp}
C {lab_pin.sym} 240 410 0 0 {name=l18 lab=rfn}
C {xschem/choir_drv_unit.sym} 300 540 0 0 {name=xia3}
C {lab_pin.sym} 240 490 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 240 510 0 0 {name=l20 lab=ia_p}
C {lab_pin.sym} 240 530 0 0 {name=l21 lab=ia_n}
C {lab_pin.sym} 240 550 0 0 {name=l22 lab=vcas}
C {lab_pin.sym} 240 570 0 0 {name=l23 lab=rfp}
C {lab_pin.sym} 240 590 0 0 {name=l24 lab=rfn}
C {xschem/choir_drv_unit.sym} 300 720 0 0 {name=xia4}
C {lab_pin.sym} 240 670 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 240 690 0 0 {name=l26 lab=ia_p}
C {lab_pin.sym} 240 710 0 0 {name=l27 lab=ia_n}
C {lab_pin.sym} 240 730 0 0 {name=l28 lab=vcas}
C {lab_pin.sym} 240 750 0 0 {name=l29 lab=rfp}
C {lab_pin.sym} 240 770 0 0 {name=l30 lab=rfn}
T {I group b} 560 -80 0 0 0.3 0.3 {}
C {xschem/choir_drv_unit.sym} 600 0 0 0 {name=xib0}
C {lab_pin.sym} 540 -50 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 540 -30 0 0 {name=l32 lab=ib_p}
C {lab_pin.sym} 540 -10 0 0 {name=l33 lab=ib_n}
C {lab_pin.sym} 540 10 0 0 {name=l34 lab=vcas}
C {lab_pin.sym} 540 30 0 0 {name=l35 lab=rfp}
C {lab_pin.sym} 540 50 0 0 {name=l36 lab=rfn}
C {xschem/choir_drv_unit.sym} 600 180 0 0 {name=xib1}
C {lab_pin.sym} 540 130 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 540 150 0 0 {name=l38 lab=ib_p}
C {lab_pin.sym} 540 170 0 0 {name=l39 lab=ib_n}
C {lab_pin.sym} 540 190 0 0 {name=l40 lab=vcas}
C {lab_pin.sym} 540 210 0 0 {name=l41 lab=rfp}
C {lab_pin.sym} 540 230 0 0 {name=l42 lab=rfn}
C {xschem/choir_drv_unit.sym} 600 360 0 0 {name=xib2}
C {lab_pin.sym} 540 310 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 540 330 0 0 {name=l44 lab=ib_p}
C {lab_pin.sym} 540 350 0 0 {name=l45 lab=ib_n}
C {lab_pin.sym} 540 370 0 0 {name=l46 lab=vcas}
C {lab_pin.sym} 540 390 0 0 {name=l47 lab=rfp}
C {lab_pin.sym} 540 410 0 0 {name=l48 lab=rfn}
C {xschem/choir_drv_unit.sym} 600 540 0 0 {name=xib3}
C {lab_pin.sym} 540 490 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 540 510 0 0 {name=l50 lab=ib_p}
C {lab_pin.sym} 540 530 0 0 {name=l51 lab=ib_n}
C {lab_pin.sym} 540 550 0 0 {name=l52 lab=vcas}
C {lab_pin.sym} 540 570 0 0 {name=l53 lab=rfp}
C {lab_pin.sym} 540 590 0 0 {name=l54 lab=rfn}
C {xschem/choir_drv_unit.sym} 600 720 0 0 {name=xib4}
C {lab_pin.sym} 540 670 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 540 690 0 0 {name=l56 lab=ib_p}
C {lab_pin.sym} 540 710 0 0 {name=l57 lab=ib_n}
C {lab_pin.sym} 540 730 0 0 {name=l58 lab=vcas}
C {lab_pin.sym} 540 750 0 0 {name=l59 lab=rfp}
C {lab_pin.sym} 540 770 0 0 {name=l60 lab=rfn}
C {xschem/choir_drv_unit.sym} 600 900 0 0 {name=xib5}
C {lab_pin.sym} 540 850 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 540 870 0 0 {name=l62 lab=ib_p}
C {lab_pin.sym} 540 890 0 0 {name=l63 lab=ib_n}
C {lab_pin.sym} 540 910 0 0 {name=l64 lab=vcas}
C {lab_pin.sym} 540 930 0 0 {name=l65 lab=rfp}
C {lab_pin.sym} 540 950 0 0 {name=l66 lab=rfn}
C {xschem/choir_drv_unit.sym} 600 1080 0 0 {name=xib6}
C {lab_pin.sym} 540 1030 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 540 1050 0 0 {name=l68 lab=ib_p}
C {lab_pin.sym} 540 1070 0 0 {name=l69 lab=ib_n}
C {lab_pin.sym} 540 1090 0 0 {name=l70 lab=vcas}
C {lab_pin.sym} 540 1110 0 0 {name=l71 lab=rfp}
C {lab_pin.sym} 540 1130 0 0 {name=l72 lab=rfn}
T {I group c} 860 -80 0 0 0.3 0.3 {}
C {xschem/choir_drv_unit.sym} 900 0 0 0 {name=xic0}
C {lab_pin.sym} 840 -50 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 840 -30 0 0 {name=l74 lab=ic_p}
C {lab_pin.sym} 840 -10 0 0 {name=l75 lab=ic_n}
C {lab_pin.sym} 840 10 0 0 {name=l76 lab=vcas}
C {lab_pin.sym} 840 30 0 0 {name=l77 lab=rfp}
C {lab_pin.sym} 840 50 0 0 {name=l78 lab=rfn}
C {xschem/choir_drv_unit.sym} 900 180 0 0 {name=xic1}
C {lab_pin.sym} 840 130 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 840 150 0 0 {name=l80 lab=ic_p}
C {lab_pin.sym} 840 170 0 0 {name=l81 lab=ic_n}
C {lab_pin.sym} 840 190 0 0 {name=l82 lab=vcas}
C {lab_pin.sym} 840 210 0 0 {name=l83 lab=rfp}
C {lab_pin.sym} 840 230 0 0 {name=l84 lab=rfn}
C {xschem/choir_drv_unit.sym} 900 360 0 0 {name=xic2}
C {lab_pin.sym} 840 310 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 840 330 0 0 {name=l86 lab=ic_p}
C {lab_pin.sym} 840 350 0 0 {name=l87 lab=ic_n}
C {lab_pin.sym} 840 370 0 0 {name=l88 lab=vcas}
C {lab_pin.sym} 840 390 0 0 {name=l89 lab=rfp}
C {lab_pin.sym} 840 410 0 0 {name=l90 lab=rfn}
C {xschem/choir_drv_unit.sym} 900 540 0 0 {name=xic3}
C {lab_pin.sym} 840 490 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 840 510 0 0 {name=l92 lab=ic_p}
C {lab_pin.sym} 840 530 0 0 {name=l93 lab=ic_n}
C {lab_pin.sym} 840 550 0 0 {name=l94 lab=vcas}
C {lab_pin.sym} 840 570 0 0 {name=l95 lab=rfp}
C {lab_pin.sym} 840 590 0 0 {name=l96 lab=rfn}
C {xschem/choir_drv_unit.sym} 900 720 0 0 {name=xic4}
C {lab_pin.sym} 840 670 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 840 690 0 0 {name=l98 lab=ic_p}
C {lab_pin.sym} 840 710 0 0 {name=l99 lab=ic_n}
C {lab_pin.sym} 840 730 0 0 {name=l100 lab=vcas}
C {lab_pin.sym} 840 750 0 0 {name=l101 lab=rfp}
C {lab_pin.sym} 840 770 0 0 {name=l102 lab=rfn}
T {Q group a} 1160 -80 0 0 0.3 0.3 {}
C {xschem/choir_drv_unit.sym} 1200 0 0 0 {name=xqa0}
C {lab_pin.sym} 1140 -50 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1140 -30 0 0 {name=l104 lab=qa_p}
C {lab_pin.sym} 1140 -10 0 0 {name=l105 lab=qa_n}
C {lab_pin.sym} 1140 10 0 0 {name=l106 lab=vcas}
C {lab_pin.sym} 1140 30 0 0 {name=l107 lab=rfp}
C {lab_pin.sym} 1140 50 0 0 {name=l108 lab=rfn}
C {xschem/choir_drv_unit.sym} 1200 180 0 0 {name=xqa1}
C {lab_pin.sym} 1140 130 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1140 150 0 0 {name=l110 lab=qa_p}
C {lab_pin.sym} 1140 170 0 0 {name=l111 lab=qa_n}
C {lab_pin.sym} 1140 190 0 0 {name=l112 lab=vcas}
C {lab_pin.sym} 1140 210 0 0 {name=l113 lab=rfp}
C {lab_pin.sym} 1140 230 0 0 {name=l114 lab=rfn}
C {xschem/choir_drv_unit.sym} 1200 360 0 0 {name=xqa2}
C {lab_pin.sym} 1140 310 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1140 330 0 0 {name=l116 lab=qa_p}
C {lab_pin.sym} 1140 350 0 0 {name=l117 lab=qa_n}
C {lab_pin.sym} 1140 370 0 0 {name=l118 lab=vcas}
C {lab_pin.sym} 1140 390 0 0 {name=l119 lab=rfp}
C {lab_pin.sym} 1140 410 0 0 {name=l120 lab=rfn}
C {xschem/choir_drv_unit.sym} 1200 540 0 0 {name=xqa3}
C {lab_pin.sym} 1140 490 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 1140 510 0 0 {name=l122 lab=qa_p}
C {lab_pin.sym} 1140 530 0 0 {name=l123 lab=qa_n}
C {lab_pin.sym} 1140 550 0 0 {name=l124 lab=vcas}
C {lab_pin.sym} 1140 570 0 0 {name=l125 lab=rfp}
C {lab_pin.sym} 1140 590 0 0 {name=l126 lab=rfn}
C {xschem/choir_drv_unit.sym} 1200 720 0 0 {name=xqa4}
C {lab_pin.sym} 1140 670 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1140 690 0 0 {name=l128 lab=qa_p}
C {lab_pin.sym} 1140 710 0 0 {name=l129 lab=qa_n}
C {lab_pin.sym} 1140 730 0 0 {name=l130 lab=vcas}
C {lab_pin.sym} 1140 750 0 0 {name=l131 lab=rfp}
C {lab_pin.sym} 1140 770 0 0 {name=l132 lab=rfn}
T {Q group b} 1460 -80 0 0 0.3 0.3 {}
C {xschem/choir_drv_unit.sym} 1500 0 0 0 {name=xqb0}
C {lab_pin.sym} 1440 -50 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 1440 -30 0 0 {name=l134 lab=qb_p}
C {lab_pin.sym} 1440 -10 0 0 {name=l135 lab=qb_n}
C {lab_pin.sym} 1440 10 0 0 {name=l136 lab=vcas}
C {lab_pin.sym} 1440 30 0 0 {name=l137 lab=rfp}
C {lab_pin.sym} 1440 50 0 0 {name=l138 lab=rfn}
C {xschem/choir_drv_unit.sym} 1500 180 0 0 {name=xqb1}
C {lab_pin.sym} 1440 130 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1440 150 0 0 {name=l140 lab=qb_p}
C {lab_pin.sym} 1440 170 0 0 {name=l141 lab=qb_n}
C {lab_pin.sym} 1440 190 0 0 {name=l142 lab=vcas}
C {lab_pin.sym} 1440 210 0 0 {name=l143 lab=rfp}
C {lab_pin.sym} 1440 230 0 0 {name=l144 lab=rfn}
C {xschem/choir_drv_unit.sym} 1500 360 0 0 {name=xqb2}
C {lab_pin.sym} 1440 310 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 1440 330 0 0 {name=l146 lab=qb_p}
C {lab_pin.sym} 1440 350 0 0 {name=l147 lab=qb_n}
C {lab_pin.sym} 1440 370 0 0 {name=l148 lab=vcas}
C {lab_pin.sym} 1440 390 0 0 {name=l149 lab=rfp}
C {lab_pin.sym} 1440 410 0 0 {name=l150 lab=rfn}
C {xschem/choir_drv_unit.sym} 1500 540 0 0 {name=xqb3}
C {lab_pin.sym} 1440 490 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1440 510 0 0 {name=l152 lab=qb_p}
C {lab_pin.sym} 1440 530 0 0 {name=l153 lab=qb_n}
C {lab_pin.sym} 1440 550 0 0 {name=l154 lab=vcas}
C {lab_pin.sym} 1440 570 0 0 {name=l155 lab=rfp}
C {lab_pin.sym} 1440 590 0 0 {name=l156 lab=rfn}
C {xschem/choir_drv_unit.sym} 1500 720 0 0 {name=xqb4}
C {lab_pin.sym} 1440 670 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 1440 690 0 0 {name=l158 lab=qb_p}
C {lab_pin.sym} 1440 710 0 0 {name=l159 lab=qb_n}
C {lab_pin.sym} 1440 730 0 0 {name=l160 lab=vcas}
C {lab_pin.sym} 1440 750 0 0 {name=l161 lab=rfp}
C {lab_pin.sym} 1440 770 0 0 {name=l162 lab=rfn}
C {xschem/choir_drv_unit.sym} 1500 900 0 0 {name=xqb5}
C {lab_pin.sym} 1440 850 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1440 870 0 0 {name=l164 lab=qb_p}
C {lab_pin.sym} 1440 890 0 0 {name=l165 lab=qb_n}
C {lab_pin.sym} 1440 910 0 0 {name=l166 lab=vcas}
C {lab_pin.sym} 1440 930 0 0 {name=l167 lab=rfp}
C {lab_pin.sym} 1440 950 0 0 {name=l168 lab=rfn}
C {xschem/choir_drv_unit.sym} 1500 1080 0 0 {name=xqb6}
C {lab_pin.sym} 1440 1030 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 1440 1050 0 0 {name=l170 lab=qb_p}
C {lab_pin.sym} 1440 1070 0 0 {name=l171 lab=qb_n}
C {lab_pin.sym} 1440 1090 0 0 {name=l172 lab=vcas}
C {lab_pin.sym} 1440 1110 0 0 {name=l173 lab=rfp}
C {lab_pin.sym} 1440 1130 0 0 {name=l174 lab=rfn}
T {Q group c} 1760 -80 0 0 0.3 0.3 {}
C {xschem/choir_drv_unit.sym} 1800 0 0 0 {name=xqc0}
C {lab_pin.sym} 1740 -50 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1740 -30 0 0 {name=l176 lab=qc_p}
C {lab_pin.sym} 1740 -10 0 0 {name=l177 lab=qc_n}
C {lab_pin.sym} 1740 10 0 0 {name=l178 lab=vcas}
C {lab_pin.sym} 1740 30 0 0 {name=l179 lab=rfp}
C {lab_pin.sym} 1740 50 0 0 {name=l180 lab=rfn}
C {xschem/choir_drv_unit.sym} 1800 180 0 0 {name=xqc1}
C {lab_pin.sym} 1740 130 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 1740 150 0 0 {name=l182 lab=qc_p}
C {lab_pin.sym} 1740 170 0 0 {name=l183 lab=qc_n}
C {lab_pin.sym} 1740 190 0 0 {name=l184 lab=vcas}
C {lab_pin.sym} 1740 210 0 0 {name=l185 lab=rfp}
C {lab_pin.sym} 1740 230 0 0 {name=l186 lab=rfn}
C {xschem/choir_drv_unit.sym} 1800 360 0 0 {name=xqc2}
C {lab_pin.sym} 1740 310 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1740 330 0 0 {name=l188 lab=qc_p}
C {lab_pin.sym} 1740 350 0 0 {name=l189 lab=qc_n}
C {lab_pin.sym} 1740 370 0 0 {name=l190 lab=vcas}
C {lab_pin.sym} 1740 390 0 0 {name=l191 lab=rfp}
C {lab_pin.sym} 1740 410 0 0 {name=l192 lab=rfn}
C {xschem/choir_drv_unit.sym} 1800 540 0 0 {name=xqc3}
C {lab_pin.sym} 1740 490 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 1740 510 0 0 {name=l194 lab=qc_p}
C {lab_pin.sym} 1740 530 0 0 {name=l195 lab=qc_n}
C {lab_pin.sym} 1740 550 0 0 {name=l196 lab=vcas}
C {lab_pin.sym} 1740 570 0 0 {name=l197 lab=rfp}
C {lab_pin.sym} 1740 590 0 0 {name=l198 lab=rfn}
C {xschem/choir_drv_unit.sym} 1800 720 0 0 {name=xqc4}
C {lab_pin.sym} 1740 670 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1740 690 0 0 {name=l200 lab=qc_p}
C {lab_pin.sym} 1740 710 0 0 {name=l201 lab=qc_n}
C {lab_pin.sym} 1740 730 0 0 {name=l202 lab=vcas}
C {lab_pin.sym} 1740 750 0 0 {name=l203 lab=rfp}
C {lab_pin.sym} 1740 770 0 0 {name=l204 lab=rfn}
