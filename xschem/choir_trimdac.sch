v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=c0}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=c1}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=c2}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=c3}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=c4}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=c5}
C {opin.sym} -600 -240 0 0 {name=p9 lab=outp}
C {opin.sym} -600 -220 0 0 {name=p10 lab=outn}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=nb}
C {ipin.sym} -600 -180 0 0 {name=p12 lab=half}
T {unit bias} -60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l12 lab=nd}
C {lab_pin.sym} -20 260 0 0 {name=l13 lab=nb}
C {lab_pin.sym} 20 290 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l15 lab=vss}
T {10 uA, an exact copy of an nb diode. A 1 um wide copy lost 9 to 29 % of its share to the narrow-width effect, differently at each corner.} -40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=M95 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l418 lab=pg}
C {lab_pin.sym} -20 80 0 0 {name=l419 lab=vcn}
C {lab_pin.sym} 20 110 0 1 {name=l420 lab=nd}
C {lab_pin.sym} 20 80 0 1 {name=l421 lab=vss}
T {cascode, holds M1's drain near nb; wide for a low Vdsat, since pg leaves it about 0.2 V at slow_cold} -40 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 260 0 0 {name=M2 l=8u w=111u ng=111 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 230 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 140 260 0 0 {name=l17 lab=pg}
C {lab_pin.sym} 180 290 0 1 {name=l18 lab=pg}
C {lab_pin.sym} 180 260 0 1 {name=l19 lab=vdd}
T {111 unit widths, so a unit carries 90 nA} 120 305 0 0 0.2 0.2 {}
T {The unit is a fixed share of the nb current, and the transresistance from node 1 to the networks holds within 1 % over tt, slow_cold and fast_hot, so the LSB at the networks follows the unit there. It follows the rppd corner, so the crossings of res and process move it by 1.3:1.} 1400 150 0 0 0.2 0.2 {}
T {cascode bias} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 260 0 0 {name=M96 l=8u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 230 0 1 {name=l422 lab=pb}
C {lab_pin.sym} 460 260 0 0 {name=l423 lab=nb}
C {lab_pin.sym} 500 290 0 1 {name=l424 lab=vss}
C {lab_pin.sym} 500 260 0 1 {name=l425 lab=vss}
T {about 2.5 uA from nb, long for a small current at the nb diode's width} 460 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 260 0 0 {name=M97 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l426 lab=vdd}
C {lab_pin.sym} 620 260 0 0 {name=l427 lab=pb}
C {lab_pin.sym} 660 290 0 1 {name=l428 lab=pb}
C {lab_pin.sym} 660 260 0 1 {name=l429 lab=vdd}
T {own diode, so the bias leg needs no start-up} 620 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 260 0 0 {name=M98 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 230 0 1 {name=l430 lab=vdd}
C {lab_pin.sym} 780 260 0 0 {name=l431 lab=pb}
C {lab_pin.sym} 820 290 0 1 {name=l432 lab=vcn}
C {lab_pin.sym} 820 260 0 1 {name=l433 lab=vdd}
T {feeds the stack} 780 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 140 0 0 {name=M99 l=0.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 110 0 1 {name=l434 lab=vcn}
C {lab_pin.sym} 940 140 0 0 {name=l435 lab=vcn}
C {lab_pin.sym} 980 170 0 1 {name=l436 lab=vmid}
C {lab_pin.sym} 980 140 0 1 {name=l437 lab=vss}
T {M95's Vgs at about 1.3 times its density, which keeps its own Vds - Vdsat above 80 mV at fast_hot} 940 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 300 0 0 {name=M100 l=8u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 270 0 1 {name=l438 lab=vmid}
C {lab_pin.sym} 940 300 0 0 {name=l439 lab=vmid}
C {lab_pin.sym} 980 330 0 1 {name=l440 lab=vss}
C {lab_pin.sym} 980 300 0 1 {name=l441 lab=vss}
T {M96 at 1.5 times its width, so vmid and M1's drain sit up to 30 mV under nb, which M95 needs at slow_cold} 940 345 0 0 0.2 0.2 {}
T {bit 0, one instance of m = 1} -60 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M3 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l21 lab=pg}
C {lab_pin.sym} 20 550 0 1 {name=l22 lab=d0}
C {lab_pin.sym} 20 520 0 1 {name=l23 lab=vdd}
T {90 nA unit, 1 um wide so that width errors stay small} -40 565 0 0 0.2 0.2 {}
T {bit 1, one instance of m = 2} -60 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M4 l=8u w=1u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l25 lab=pg}
C {lab_pin.sym} 20 810 0 1 {name=l26 lab=d1}
C {lab_pin.sym} 20 780 0 1 {name=l27 lab=vdd}
T {bit 2, one instance of m = 4} -60 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M6 l=8u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} -20 1040 0 0 {name=l33 lab=pg}
C {lab_pin.sym} 20 1070 0 1 {name=l34 lab=d2}
C {lab_pin.sym} 20 1040 0 1 {name=l35 lab=vdd}
T {bit 3, one instance of m = 8} -60 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=M10 l=8u w=1u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l49 lab=pg}
C {lab_pin.sym} 20 1330 0 1 {name=l50 lab=d3}
C {lab_pin.sym} 20 1300 0 1 {name=l51 lab=vdd}
T {bit 4, one instance of m = 16} -60 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=M18 l=8u w=1u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} -20 1560 0 0 {name=l81 lab=pg}
C {lab_pin.sym} 20 1590 0 1 {name=l82 lab=d4}
C {lab_pin.sym} 20 1560 0 1 {name=l83 lab=vdd}
T {bit 5, one instance of m = 32} -60 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2020 0 0 {name=M34 l=8u w=1u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1990 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} -20 2020 0 0 {name=l145 lab=pg}
C {lab_pin.sym} 20 2050 0 1 {name=l146 lab=d5}
C {lab_pin.sym} 20 2020 0 1 {name=l147 lab=vdd}
T {centring unit} -60 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2680 0 0 {name=M66 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2650 0 1 {name=l272 lab=vdd}
C {lab_pin.sym} -20 2680 0 0 {name=l273 lab=pg}
C {lab_pin.sym} 20 2710 0 1 {name=l274 lab=outn}
C {lab_pin.sym} 20 2680 0 1 {name=l275 lab=vdd}
T {always on outn, so code 32 is zero} -40 2725 0 0 0.2 0.2 {}
T {steering switches} -60 2830 0 0 0.2 0.2 {}
T {A set bit steers its current into outp.} -60 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2940 0 0 {name=M67 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2910 0 1 {name=l276 lab=d0}
C {lab_pin.sym} -20 2940 0 0 {name=l277 lab=c0b}
C {lab_pin.sym} 20 2970 0 1 {name=l278 lab=outp}
C {lab_pin.sym} 20 2940 0 1 {name=l279 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 2940 0 0 {name=M68 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 2910 0 1 {name=l280 lab=d0}
C {lab_pin.sym} 140 2940 0 0 {name=l281 lab=c0}
C {lab_pin.sym} 180 2970 0 1 {name=l282 lab=outn}
C {lab_pin.sym} 180 2940 0 1 {name=l283 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2940 0 0 {name=M69 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 2910 0 1 {name=l284 lab=d1}
C {lab_pin.sym} 300 2940 0 0 {name=l285 lab=c1b}
C {lab_pin.sym} 340 2970 0 1 {name=l286 lab=outp}
C {lab_pin.sym} 340 2940 0 1 {name=l287 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2940 0 0 {name=M70 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2910 0 1 {name=l288 lab=d1}
C {lab_pin.sym} 460 2940 0 0 {name=l289 lab=c1}
C {lab_pin.sym} 500 2970 0 1 {name=l290 lab=outn}
C {lab_pin.sym} 500 2940 0 1 {name=l291 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2940 0 0 {name=M71 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2910 0 1 {name=l292 lab=d2}
C {lab_pin.sym} 620 2940 0 0 {name=l293 lab=c2b}
C {lab_pin.sym} 660 2970 0 1 {name=l294 lab=outp}
C {lab_pin.sym} 660 2940 0 1 {name=l295 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2940 0 0 {name=M72 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2910 0 1 {name=l296 lab=d2}
C {lab_pin.sym} 780 2940 0 0 {name=l297 lab=c2}
C {lab_pin.sym} 820 2970 0 1 {name=l298 lab=outn}
C {lab_pin.sym} 820 2940 0 1 {name=l299 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2940 0 0 {name=M73 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2910 0 1 {name=l300 lab=d3}
C {lab_pin.sym} 940 2940 0 0 {name=l301 lab=c3b}
C {lab_pin.sym} 980 2970 0 1 {name=l302 lab=outp}
C {lab_pin.sym} 980 2940 0 1 {name=l303 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2940 0 0 {name=M74 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 2910 0 1 {name=l304 lab=d3}
C {lab_pin.sym} 1100 2940 0 0 {name=l305 lab=c3}
C {lab_pin.sym} 1140 2970 0 1 {name=l306 lab=outn}
C {lab_pin.sym} 1140 2940 0 1 {name=l307 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2940 0 0 {name=M75 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 2910 0 1 {name=l308 lab=d4}
C {lab_pin.sym} 1260 2940 0 0 {name=l309 lab=c4b}
C {lab_pin.sym} 1300 2970 0 1 {name=l310 lab=outp}
C {lab_pin.sym} 1300 2940 0 1 {name=l311 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2940 0 0 {name=M76 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 2910 0 1 {name=l312 lab=d4}
C {lab_pin.sym} 1420 2940 0 0 {name=l313 lab=c4}
C {lab_pin.sym} 1460 2970 0 1 {name=l314 lab=outn}
C {lab_pin.sym} 1460 2940 0 1 {name=l315 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2940 0 0 {name=M77 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2910 0 1 {name=l316 lab=d5}
C {lab_pin.sym} 1580 2940 0 0 {name=l317 lab=c5b}
C {lab_pin.sym} 1620 2970 0 1 {name=l318 lab=outp}
C {lab_pin.sym} 1620 2940 0 1 {name=l319 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 2940 0 0 {name=M78 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 2910 0 1 {name=l320 lab=d5}
C {lab_pin.sym} 1740 2940 0 0 {name=l321 lab=c5}
C {lab_pin.sym} 1780 2970 0 1 {name=l322 lab=outn}
C {lab_pin.sym} 1780 2940 0 1 {name=l323 lab=vdd}
T {bit inverters} -60 3090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=M79 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=l324 lab=vdd}
C {lab_pin.sym} -20 3200 0 0 {name=l325 lab=c0}
C {lab_pin.sym} 20 3230 0 1 {name=l326 lab=c0b}
C {lab_pin.sym} 20 3200 0 1 {name=l327 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 3200 0 0 {name=M80 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 3170 0 1 {name=l328 lab=c0b}
C {lab_pin.sym} 140 3200 0 0 {name=l329 lab=c0}
C {lab_pin.sym} 180 3230 0 1 {name=l330 lab=vss}
C {lab_pin.sym} 180 3200 0 1 {name=l331 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 3200 0 0 {name=M81 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 3170 0 1 {name=l332 lab=vdd}
C {lab_pin.sym} 300 3200 0 0 {name=l333 lab=c1}
C {lab_pin.sym} 340 3230 0 1 {name=l334 lab=c1b}
C {lab_pin.sym} 340 3200 0 1 {name=l335 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 3200 0 0 {name=M82 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 3170 0 1 {name=l336 lab=c1b}
C {lab_pin.sym} 460 3200 0 0 {name=l337 lab=c1}
C {lab_pin.sym} 500 3230 0 1 {name=l338 lab=vss}
C {lab_pin.sym} 500 3200 0 1 {name=l339 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 3200 0 0 {name=M83 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 3170 0 1 {name=l340 lab=vdd}
C {lab_pin.sym} 620 3200 0 0 {name=l341 lab=c2}
C {lab_pin.sym} 660 3230 0 1 {name=l342 lab=c2b}
C {lab_pin.sym} 660 3200 0 1 {name=l343 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3200 0 0 {name=M84 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3170 0 1 {name=l344 lab=c2b}
C {lab_pin.sym} 780 3200 0 0 {name=l345 lab=c2}
C {lab_pin.sym} 820 3230 0 1 {name=l346 lab=vss}
C {lab_pin.sym} 820 3200 0 1 {name=l347 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 3200 0 0 {name=M85 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 3170 0 1 {name=l348 lab=vdd}
C {lab_pin.sym} 940 3200 0 0 {name=l349 lab=c3}
C {lab_pin.sym} 980 3230 0 1 {name=l350 lab=c3b}
C {lab_pin.sym} 980 3200 0 1 {name=l351 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 3200 0 0 {name=M86 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 3170 0 1 {name=l352 lab=c3b}
C {lab_pin.sym} 1100 3200 0 0 {name=l353 lab=c3}
C {lab_pin.sym} 1140 3230 0 1 {name=l354 lab=vss}
C {lab_pin.sym} 1140 3200 0 1 {name=l355 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 3200 0 0 {name=M87 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 3170 0 1 {name=l356 lab=vdd}
C {lab_pin.sym} 1260 3200 0 0 {name=l357 lab=c4}
C {lab_pin.sym} 1300 3230 0 1 {name=l358 lab=c4b}
C {lab_pin.sym} 1300 3200 0 1 {name=l359 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 3200 0 0 {name=M88 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 3170 0 1 {name=l360 lab=c4b}
C {lab_pin.sym} 1420 3200 0 0 {name=l361 lab=c4}
C {lab_pin.sym} 1460 3230 0 1 {name=l362 lab=vss}
C {lab_pin.sym} 1460 3200 0 1 {name=l363 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3200 0 0 {name=M89 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3170 0 1 {name=l364 lab=vdd}
C {lab_pin.sym} 1580 3200 0 0 {name=l365 lab=c5}
C {lab_pin.sym} 1620 3230 0 1 {name=l366 lab=c5b}
C {lab_pin.sym} 1620 3200 0 1 {name=l367 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 3200 0 0 {name=M90 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 3170 0 1 {name=l368 lab=c5b}
C {lab_pin.sym} 1740 3200 0 0 {name=l369 lab=c5}
C {lab_pin.sym} 1780 3230 0 1 {name=l370 lab=vss}
C {lab_pin.sym} 1780 3200 0 1 {name=l371 lab=vss}
T {half-unit cell} 2000 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 2680 0 0 {name=M91 l=8u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 2650 0 1 {name=l398 lab=vdd}
C {lab_pin.sym} 2040 2680 0 0 {name=l399 lab=pg}
C {lab_pin.sym} 2080 2710 0 1 {name=l400 lab=dh}
C {lab_pin.sym} 2080 2680 0 1 {name=l401 lab=vdd}
T {a unit: one unit on outn alone moves the difference by half an LSB} 2020 2725 0 0 0.2 0.2 {}
T {While half is high the cell pulls outn half an LSB up, so each trial is judged half an LSB below its code. Otherwise its switch is open and it carries nothing.} 2000 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 2940 0 0 {name=M92 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 2910 0 1 {name=l402 lab=dh}
C {lab_pin.sym} 2040 2940 0 0 {name=l403 lab=halfb}
C {lab_pin.sym} 2080 2970 0 1 {name=l404 lab=outn}
C {lab_pin.sym} 2080 2940 0 1 {name=l405 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 3200 0 0 {name=M93 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 3170 0 1 {name=l406 lab=vdd}
C {lab_pin.sym} 2040 3200 0 0 {name=l407 lab=half}
C {lab_pin.sym} 2080 3230 0 1 {name=l408 lab=halfb}
C {lab_pin.sym} 2080 3200 0 1 {name=l409 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 3200 0 0 {name=M94 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 3170 0 1 {name=l410 lab=halfb}
C {lab_pin.sym} 2200 3200 0 0 {name=l411 lab=half}
C {lab_pin.sym} 2240 3230 0 1 {name=l412 lab=vss}
C {lab_pin.sym} 2240 3200 0 1 {name=l413 lab=vss}
T {estimated wire loads} -60 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3460 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 3430 0 0 {name=l372 lab=pg}
C {lab_pin.sym} 0 3490 0 0 {name=l373 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 3460 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 160 3430 0 0 {name=l374 lab=d0}
C {lab_pin.sym} 160 3490 0 0 {name=l375 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 3460 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 320 3430 0 0 {name=l376 lab=c0b}
C {lab_pin.sym} 320 3490 0 0 {name=l377 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 3460 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 480 3430 0 0 {name=l378 lab=d1}
C {lab_pin.sym} 480 3490 0 0 {name=l379 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 3460 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 640 3430 0 0 {name=l380 lab=c1b}
C {lab_pin.sym} 640 3490 0 0 {name=l381 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 3460 0 0 {name=C6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 800 3430 0 0 {name=l382 lab=d2}
C {lab_pin.sym} 800 3490 0 0 {name=l383 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 3460 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 3430 0 0 {name=l384 lab=c2b}
C {lab_pin.sym} 960 3490 0 0 {name=l385 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 3460 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1120 3430 0 0 {name=l386 lab=d3}
C {lab_pin.sym} 1120 3490 0 0 {name=l387 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 3460 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1280 3430 0 0 {name=l388 lab=c3b}
C {lab_pin.sym} 1280 3490 0 0 {name=l389 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 3460 0 0 {name=C10 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 1440 3430 0 0 {name=l390 lab=d4}
C {lab_pin.sym} 1440 3490 0 0 {name=l391 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 3460 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 3430 0 0 {name=l392 lab=c4b}
C {lab_pin.sym} 1600 3490 0 0 {name=l393 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 3460 0 0 {name=C12 model=cparasitic C=7f spiceprefix=X}
C {lab_pin.sym} 1760 3430 0 0 {name=l394 lab=d5}
C {lab_pin.sym} 1760 3490 0 0 {name=l395 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 3460 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1920 3430 0 0 {name=l396 lab=c5b}
C {lab_pin.sym} 1920 3490 0 0 {name=l397 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2080 3460 0 0 {name=C14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2080 3430 0 0 {name=l414 lab=dh}
C {lab_pin.sym} 2080 3490 0 0 {name=l415 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2240 3460 0 0 {name=C15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2240 3430 0 0 {name=l416 lab=halfb}
C {lab_pin.sym} 2240 3490 0 0 {name=l417 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 3460 0 0 {name=C16 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2400 3430 0 0 {name=l442 lab=nd}
C {lab_pin.sym} 2400 3490 0 0 {name=l443 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2560 3460 0 0 {name=C17 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2560 3430 0 0 {name=l444 lab=vcn}
C {lab_pin.sym} 2560 3490 0 0 {name=l445 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2720 3460 0 0 {name=C18 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2720 3430 0 0 {name=l446 lab=pb}
C {lab_pin.sym} 2720 3490 0 0 {name=l447 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2880 3460 0 0 {name=C19 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2880 3430 0 0 {name=l448 lab=vmid}
C {lab_pin.sym} 2880 3490 0 0 {name=l449 lab=vss}
