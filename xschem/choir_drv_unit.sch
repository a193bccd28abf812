v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Choir driver unit} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=inp}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=inn}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=vcas}
C {iopin.sym} -400 -500 0 0 {name=p5 lab=outp}
C {iopin.sym} -400 -480 0 0 {name=p6 lab=outn}
T {input pair} 260 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l1 lab=midn}
C {lab_pin.sym} 280 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 320 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l4 lab=vss}
T {135 uA a side at tt puts the pair near the zero of its third-order term at every corner} 360 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=M2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 90 0 0 {name=l5 lab=midp}
C {lab_pin.sym} 280 120 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 320 150 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 120 0 0 {name=l8 lab=vss}
T {cascodes} 560 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.3u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=outn}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=vcas}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=midn}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {low Vth at l=0.3u keeps vcas under 0.9 V} 660 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 120 0 0 {name=M4 l=0.3u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 90 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 580 120 0 0 {name=l14 lab=vcas}
C {lab_pin.sym} 620 150 0 0 {name=l15 lab=midp}
C {lab_pin.sym} 620 120 0 0 {name=l16 lab=vss}
