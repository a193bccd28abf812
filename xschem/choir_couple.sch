v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Choir driver gate coupling} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=vgdrv}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=ga_p}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=ga_n}
C {ipin.sym} -400 -500 0 0 {name=p5 lab=gb_p}
C {ipin.sym} -400 -480 0 0 {name=p6 lab=gb_n}
C {ipin.sym} -400 -460 0 0 {name=p7 lab=gc_p}
C {ipin.sym} -400 -440 0 0 {name=p8 lab=gc_n}
C {opin.sym} -400 -420 0 0 {name=p9 lab=da_p}
C {opin.sym} -400 -400 0 0 {name=p10 lab=da_n}
C {opin.sym} -400 -380 0 0 {name=p11 lab=db_p}
C {opin.sym} -400 -360 0 0 {name=p12 lab=db_n}
C {opin.sym} -400 -340 0 0 {name=p13 lab=dc_p}
C {opin.sym} -400 -320 0 0 {name=p14 lab=dc_n}
T {group a, 5 driver units} 260 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=Cap model=cap_cmim w=25.8199e-6 l=25.8199e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l1 lab=da_p}
C {lab_pin.sym} 300 30 0 0 {name=l2 lab=ga_p}
T {1.00 pF} 360 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 120 0 0 {name=Rap w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 90 0 0 {name=l3 lab=vgdrv}
C {lab_pin.sym} 300 150 0 0 {name=l4 lab=da_p}
T {20 k, so that the gate bias settles in tens of ns instead of drifting with the tone envelope} 360 80 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 300 240 0 0 {name=CBap model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 210 0 0 {name=l5 lab=ga_p}
C {lab_pin.sym} 300 270 0 0 {name=l6 lab=vss}
T {bottom plate, estimated at 1 %} 360 200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 360 0 0 {name=Can model=cap_cmim w=25.8199e-6 l=25.8199e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 330 0 0 {name=l7 lab=da_n}
C {lab_pin.sym} 300 390 0 0 {name=l8 lab=ga_n}
C {sg13g2_pr/rppd.sym} 300 480 0 0 {name=Ran w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 450 0 0 {name=l9 lab=vgdrv}
C {lab_pin.sym} 300 510 0 0 {name=l10 lab=da_n}
C {sg13g2_pr/cap_cpara.sym} 300 600 0 0 {name=CBan model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l11 lab=ga_n}
C {lab_pin.sym} 300 630 0 0 {name=l12 lab=vss}
T {group b, 7 driver units} 560 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=Cbp model=cap_cmim w=30.5505e-6 l=30.5505e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l13 lab=db_p}
C {lab_pin.sym} 600 30 0 0 {name=l14 lab=gb_p}
T {1.40 pF} 660 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 120 0 0 {name=Rbp w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 90 0 0 {name=l15 lab=vgdrv}
C {lab_pin.sym} 600 150 0 0 {name=l16 lab=db_p}
T {20 k, so that the gate bias settles in tens of ns instead of drifting with the tone envelope} 660 80 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 600 240 0 0 {name=CBbp model=cparasitic C=14f spiceprefix=X}
C {lab_pin.sym} 600 210 0 0 {name=l17 lab=gb_p}
C {lab_pin.sym} 600 270 0 0 {name=l18 lab=vss}
T {bottom plate, estimated at 1 %} 660 200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 360 0 0 {name=Cbn model=cap_cmim w=30.5505e-6 l=30.5505e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 330 0 0 {name=l19 lab=db_n}
C {lab_pin.sym} 600 390 0 0 {name=l20 lab=gb_n}
C {sg13g2_pr/rppd.sym} 600 480 0 0 {name=Rbn w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 450 0 0 {name=l21 lab=vgdrv}
C {lab_pin.sym} 600 510 0 0 {name=l22 lab=db_n}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=CBbn model=cparasitic C=14f spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l23 lab=gb_n}
C {lab_pin.sym} 600 630 0 0 {name=l24 lab=vss}
T {group c, 5 driver units} 860 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=Ccp model=cap_cmim w=25.8199e-6 l=25.8199e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l25 lab=dc_p}
C {lab_pin.sym} 900 30 0 0 {name=l26 lab=gc_p}
T {1.00 pF} 960 -40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 120 0 0 {name=Rcp w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 90 0 0 {name=l27 lab=vgdrv}
C {lab_pin.sym} 900 150 0 0 {name=l28 lab=dc_p}
T {20 k, so that the gate bias settles in tens of ns instead of drifting with the tone envelope} 960 80 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 900 240 0 0 {name=CBcp model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 210 0 0 {name=l29 lab=gc_p}
C {lab_pin.sym} 900 270 0 0 {name=l30 lab=vss}
T {bottom plate, estimated at 1 %} 960 200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 360 0 0 {name=Ccn model=cap_cmim w=25.8199e-6 l=25.8199e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 330 0 0 {name=l31 lab=dc_n}
C {lab_pin.sym} 900 390 0 0 {name=l32 lab=gc_n}
C {sg13g2_pr/rppd.sym} 900 480 0 0 {name=Rcn w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 450 0 0 {name=l33 lab=vgdrv}
C {lab_pin.sym} 900 510 0 0 {name=l34 lab=dc_n}
C {sg13g2_pr/cap_cpara.sym} 900 600 0 0 {name=CBcn model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l35 lab=gc_n}
C {lab_pin.sym} 900 630 0 0 {name=l36 lab=vss}
