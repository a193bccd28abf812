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
C {opin.sym} -600 -320 0 0 {name=p5 lab=cmo}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=nb}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=ref}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=enable}
T {common-mode sense} -60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=R1 w=0.5e-6 l=389e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 0 290 0 0 {name=l8 lab=sense}
T {200 k, 1 % of the node conductance} -40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 160 260 0 0 {name=R2 w=0.5e-6 l=389e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 230 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 160 290 0 0 {name=l10 lab=sense}
C {sg13g2_pr/cap_cmim.sym} 320 260 0 0 {name=C1 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l11 lab=inp}
C {lab_pin.sym} 320 290 0 0 {name=l12 lab=sense}
T {0.12 pF, cancels the gate pole} 280 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 480 260 0 0 {name=C2 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 230 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 480 290 0 0 {name=l14 lab=sense}
T {error pair} -60 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M1 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l16 lab=sense}
C {lab_pin.sym} 20 550 0 1 {name=l17 lab=sa}
C {lab_pin.sym} 20 520 0 1 {name=l18 lab=vss}
T {12.5 uA} -40 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 520 0 0 {name=M2 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 490 0 1 {name=l19 lab=cmo}
C {lab_pin.sym} 140 520 0 0 {name=l20 lab=ref}
C {lab_pin.sym} 180 550 0 1 {name=l21 lab=sb}
C {lab_pin.sym} 180 520 0 1 {name=l22 lab=vss}
C {sg13g2_pr/rppd.sym} 320 520 0 0 {name=R3 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 490 0 0 {name=l23 lab=sa}
C {lab_pin.sym} 320 550 0 0 {name=l24 lab=sb}
T {degeneration sets the loop gain} 280 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 520 0 0 {name=M3 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 490 0 1 {name=l25 lab=sa}
C {lab_pin.sym} 460 520 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 500 550 0 1 {name=l27 lab=tailfoot}
C {lab_pin.sym} 500 520 0 1 {name=l28 lab=vss}
T {12.5 uA from nb} 440 565 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=M4 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 1 {name=l29 lab=sb}
C {lab_pin.sym} 620 520 0 0 {name=l30 lab=nb}
C {lab_pin.sym} 660 550 0 1 {name=l31 lab=tailfoot}
C {lab_pin.sym} 660 520 0 1 {name=l32 lab=vss}
T {load-gate diode} -60 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M5 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l34 lab=cmo}
C {lab_pin.sym} 20 810 0 1 {name=l35 lab=cmo}
C {lab_pin.sym} 20 780 0 1 {name=l36 lab=vdd}
T {0.8 uA/um, the density of every controlled load} -40 825 0 0 0.2 0.2 {}
T {A rise of the sensed common mode takes current from M2 and lifts cmo, which throttles the loads.} 200 670 0 0 0.2 0.2 {}
T {estimated wire loads} -60 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l53 lab=sense}
C {lab_pin.sym} 0 1330 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 1300 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 160 1270 0 0 {name=l55 lab=sa}
C {lab_pin.sym} 160 1330 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 1300 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 320 1270 0 0 {name=l57 lab=sb}
C {lab_pin.sym} 320 1330 0 0 {name=l58 lab=vss}
T {estimated wire loads} -60 1190 0 0 0.2 0.2 {}
T {The reference is the common mode of the biquad input, taken at the midpoint of the input shunt. The DAC holds it at 0.70 V at every supply, where a current into rppd followed rsh and read 0.56 to 0.84 V over the crossed corners.} -60 930 0 0 0.2 0.2 {}
T {power-down} 2400 150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 260 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 230 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2420 260 0 0 {name=l60 lab=enable}
C {lab_pin.sym} 2460 290 0 1 {name=l61 lab=cmo}
C {lab_pin.sym} 2460 260 0 1 {name=l62 lab=vdd}
T {holds the load control at vdd while disabled} 2400 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 260 0 0 {name=M31 l=0.13u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 230 0 1 {name=l63 lab=tailfoot}
C {lab_pin.sym} 2580 260 0 0 {name=l64 lab=enable}
C {lab_pin.sym} 2620 290 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 2620 260 0 1 {name=l66 lab=vss}
T {stacks the off tails, 0.7 mV at 25 uA} 2560 305 0 0 0.2 0.2 {}
