choir_detector gain stages: operating point and small-signal gain

vdd vdd 0 {vdd}

* bias stand-in for choir_bias, on its own supply so idd_det_ua is the detector's alone
vddref vddref 0 {vdd}
iref vddref nbx 10u
xmb nbx nbx 0 0 sg13_lv_nmos w=4u l=1u ng=1

* driver output: 50 ohm a side to its common mode, 1 pF differential load
vcm cm 0 0.86
rsp cm rfp 50
rsn cm rfn 50
cload rfp rfn 1p

* LO held in one legal state (lo0 to lo135 high) through 50 ohm
vhi hi 0 {vdd}
r0 hi lo0 50
r45 hi lo45 50
r90 hi lo90 50
r135 hi lo135 50
r180 0 lo180 50
r225 0 lo225 50
r270 0 lo270 50
r315 0 lo315 50

* trim mode, I set direct, both holds tracking
vden den 0 {vdd}
vselq selq 0 0
vswap swap 0 0
vha hold_a 0 0
vhb hold_b 0 0

xdut vdd 0 rfp rfn lo0 lo45 lo90 lo135 lo180 lo225 lo270 lo315 den selq swap hold_a hold_b nbx outa outb
+ choir_detector

* differential test current into the sampling capacitors
iinp 0 xdut.mp dc 0 ac 1u
iinn 0 xdut.mn dc 0 ac 1u 180

.control
op
let idd_det_ua = -i(vdd) * 1e6
let load_drop1_v = v(vdd) - (v(xdut.s1p) + v(xdut.s1n)) / 2
let load_drop2_v = v(vdd) - (v(xdut.s2p) + v(xdut.s2n)) / 2
let vbm_v = v(xdut.vbm)
let pair1_cm_v = v(xdut.fp)
let tail1_v = v(xdut.t1)
let tail2_v = v(xdut.t2)
let out_cm_v = v(outa)
let offset_out_v = v(xdut.lpp) - v(xdut.lpn)
print idd_det_ua load_drop1_v load_drop2_v vbm_v pair1_cm_v tail1_v tail2_v out_cm_v

ac dec 10 1k 1g
let in_diff = v(xdut.mp) - v(xdut.mn)
let s1 = v(xdut.s1p) - v(xdut.s1n)
let s2 = v(xdut.s2p) - v(xdut.s2n)
let lp = v(xdut.lpp) - v(xdut.lpn)
let g1 = db(s1 / in_diff)
let gf = db((v(xdut.fp) - v(xdut.fn)) / in_diff)
let g2 = db(s2 / s1)
let gtotal = db(lp / in_diff)
meas ac stage1_gain_db find g1 at=10k
meas ac stage2_gain_db find g2 at=10k
meas ac gain_db find gtotal at=10k
meas ac follower_gain_db find gf at=10k
let gtotal_rel = gtotal - gtotal[0]
meas ac bandwidth_hz when gtotal_rel=-3 fall=1
print stage1_gain_db stage2_gain_db gain_db follower_gain_db bandwidth_hz

* offset of the gain stages referred to the sampling capacitors
let offset_in_mv = 1000 * op1.offset_out_v / 10^(gain_db / 20)
print offset_in_mv

* den low: choir_bias takes nbdet to 0 V and every current must stop
alter vden dc=0
alter iref dc=0
op
let idd_off_ua = -i(vdd) * 1e6
print idd_off_ua
rusage time
.endc
.end
