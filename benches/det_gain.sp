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
vlo0 s0 0 dc {vdd} ac 0
vlo45 s45 0 dc {vdd} ac 0
vlo90 s90 0 dc {vdd} ac 0
vlo135 s135 0 dc {vdd} ac 0
vlo180 s180 0 dc 0 ac 0
vlo225 s225 0 dc 0 ac 0
vlo270 s270 0 dc 0 ac 0
vlo315 s315 0 dc 0 ac 0
r0 s0 lo0 50
r45 s45 lo45 50
r90 s90 lo90 50
r135 s135 lo135 50
r180 s180 lo180 50
r225 s225 lo225 50
r270 s270 lo270 50
r315 s315 lo315 50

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

* Load of each LO pin with den low, as in transmit: capacitance at 100 MHz with every pin
* driven, averaged over the pins at 0, vdd/2 and vdd with Simpson's weights
let supply = v(vdd)
set pin_top = $&supply
setplot const
let pin_load = vector(8) * 0
let weight = vector(3)
let weight[0] = 1/6
let weight[1] = 4/6
let weight[2] = 1/6
let level = vector(3)
let level[0] = 0
let level[1] = $pin_top / 2
let level[2] = $pin_top
alter @vlo0[acmag] = 1
alter @vlo45[acmag] = 1
alter @vlo90[acmag] = 1
alter @vlo135[acmag] = 1
alter @vlo180[acmag] = 1
alter @vlo225[acmag] = 1
alter @vlo270[acmag] = 1
alter @vlo315[acmag] = 1
let state = 0
while state < 3
  let pin_dc = level[state]
  foreach phase 0 45 90 135 180 225 270 315
    alter vlo$phase dc = $&pin_dc
  end
  ac lin 1 100e6 100e6
  let k = 0
  foreach phase 0 45 90 135 180 225 270 315
    let pin_current = (v(s$phase) - v(lo$phase)) / 50
    let pin_c = imag(pin_current / v(lo$phase)) / (2 * pi * 100e6)
    let pin_load[k] = pin_load[k] + const.weight[state] * pin_c
    let k = k + 1
  end
  setplot const
  let state = state + 1
end
let k = 0
foreach phase 0 45 90 135 180 225 270 315
  let value = 1e15 * pin_load[k]
  echo lo$phase load $&value fF
  let k = k + 1
end
let lo_load_mean_ff = 1e15 * mean(pin_load)
let lo_load_spread_pct = 100 * (vecmax(pin_load) - vecmin(pin_load)) / mean(pin_load)
print lo_load_mean_ff lo_load_spread_pct
rusage time
.endc
.end
