Choir detector output level in trim mode, the comparator's input common mode

vdd vdd 0 {vdd}

* Detector in trim mode, both holds tracking, LO pins static in a legal state, no input tone
vddref vddref 0 {vdd}
iref vddref nbx 10u
xmb nbx nbx 0 0 sg13_lv_nmos w=4u l=1u ng=1
vcm cm 0 0.86
rsp cm rfp 50
rsn cm rfn 50
cload rfp rfn 1p
vhi hi 0 {vdd}
r0 hi lo0 50
r45 hi lo45 50
r90 hi lo90 50
r135 hi lo135 50
r180 0 lo180 50
r225 0 lo225 50
r270 0 lo270 50
r315 0 lo315 50
vden den 0 {vdd}
vselq selq 0 0
vdetswap swap 0 0
vha hold_a 0 0
vhb hold_b 0 0
xdet vdd 0 rfp rfn lo0 lo45 lo90 lo135 lo180 lo225 lo270 lo315 den selq swap hold_a hold_b nbx outa outb
+ choir_detector

.control
op
let detector_level = (v(outa) + v(outb)) / 2
print detector_level
rusage time
.endc
.end
