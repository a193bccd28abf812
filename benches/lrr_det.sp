Choir detector alone: its axis, conversion and offsets for the LRR model

.param flo = 600e6
.param tlo = {1/flo}
.param amp = 10m
.param tstep = 15n

* The sampling capacitors settle within 0.1 % in 15 ns a step (30 ns steps moved the axis by
* 0.13 deg). The gain stages take far longer, so the run reads the sampled difference and takes
* the stages' gain from their operating point. The control section repeats the 15 ns.

vdd vdd 0 {vdd}

* bias stand-in for choir_bias
iref vdd nbx 10u
xmb nbx nbx 0 0 sg13_lv_nmos w=4u l=1u ng=1

* eight LO phases, 30 ps edges, through 50 ohm
vlo0 s0 0 pulse(0 {vdd} {0*tlo/8} 37.5p 37.5p {tlo/2-37.5p} {tlo})
vlo45 s45 0 pulse(0 {vdd} {1*tlo/8} 37.5p 37.5p {tlo/2-37.5p} {tlo})
vlo90 s90 0 pulse(0 {vdd} {2*tlo/8} 37.5p 37.5p {tlo/2-37.5p} {tlo})
vlo135 s135 0 pulse(0 {vdd} {3*tlo/8} 37.5p 37.5p {tlo/2-37.5p} {tlo})
vlo180 s180 0 pulse(0 {vdd} {4*tlo/8} 37.5p 37.5p {tlo/2-37.5p} {tlo})
vlo225 s225 0 pulse(0 {vdd} {5*tlo/8} 37.5p 37.5p {tlo/2-37.5p} {tlo})
vlo270 s270 0 pulse(0 {vdd} {6*tlo/8} 37.5p 37.5p {tlo/2-37.5p} {tlo})
vlo315 s315 0 pulse(0 {vdd} {7*tlo/8} 37.5p 37.5p {tlo/2-37.5p} {tlo})
r0 s0 lo0 50
r45 s45 lo45 50
r90 s90 lo90 50
r135 s135 lo135 50
r180 s180 lo180 50
r225 s225 lo225 50
r270 s270 lo270 50
r315 s315 lo315 50

* Tone delay in degrees after the lo0 fundamental: 0, 90 and 180 direct, then 0 swapped, for
* the I set and then the Q set (90 degrees later, after the lo90 fundamental)
vph ph 0 pwl(0 0 {1*tstep} 0 {1*tstep+1n} 90 {2*tstep} 90 {2*tstep+1n} 180 {3*tstep} 180 {3*tstep+1n} 0
+ {4*tstep} 0 {4*tstep+1n} 90 {5*tstep} 90 {5*tstep+1n} 180 {6*tstep} 180 {6*tstep+1n} 270
+ {7*tstep} 270 {7*tstep+1n} 90)
bsp srcp 0 v = 0.86 + {amp/2} * cos({2*pi*flo}*time - pi/2 - pi/180*v(ph))
bsn srcn 0 v = 0.86 - {amp/2} * cos({2*pi*flo}*time - pi/2 - pi/180*v(ph))

* driver output impedance and load
rsp srcp rfp 50
rsn srcn rfn 50
cload rfp rfn 1p

* trim mode, holds tracking; the swap on the fourth step of each set
vden den 0 {vdd}
vselq selq 0 pwl(0 0 {4*tstep} 0 {4*tstep+1n} {vdd})
vswap swap 0 pwl(0 0 {3*tstep} 0 {3*tstep+1n} {vdd} {4*tstep} {vdd} {4*tstep+1n} 0 {7*tstep} 0
+ {7*tstep+1n} {vdd})
vha hold_a 0 0
vhb hold_b 0 0

xdut vdd 0 rfp rfn lo0 lo45 lo90 lo135 lo180 lo225 lo270 lo315 den selq swap hold_a hold_b nbx outa outb
+ choir_detector

* differential test current into the sampling capacitors, for the gain stages
iinp 0 xdut.mp dc 0 ac 1u
iinn 0 xdut.mn dc 0 ac 1u 180

.save v(xdut.mp) v(xdut.mn) v(xdut.lpp) v(xdut.lpn) v(rfp) v(rfn) v(srcp) v(srcn) v(s0) v(vdd)

.control
* Gain of the stages from the sampling capacitors to the low-pass output; figures live in the
* constant plot
setplot const
let held = vector(11) * 0
let tstep = 15e-9
let flo = 600e6
ac lin 1 10k 10k
let held[8] = abs((v(xdut.lpp) - v(xdut.lpn)) / (v(xdut.mp) - v(xdut.mn)))
alter @iinp[acmag] = 0
alter @iinn[acmag] = 0

tran 10p 120n 0 40p

* Sampled difference over the last LO period of each step
let half = v(vdd)[0] / 2
let mix = v(xdut.mp) - v(xdut.mn)
let k = 0
while k < 8
  let t_end = (k + 1) * $&tstep - 1e-9
  let t_start = t_end - 1 / $&flo
  meas tran step_mean avg mix from=$&t_start to=$&t_end
  let held[k] = step_mean
  let k = k + 1
end

* Lag of the tone at rfp/rfn behind its source
let tone_src = v(srcp) - v(srcn)
let tone_rf = v(rfp) - v(rfn)
meas tran t_src when tone_src=0 rise=8
meas tran t_rf when tone_rf=0 rise=8
let lag_deg = (t_rf - t_src) * $&flo * 360
meas tran rf_peak max tone_rf from=5n to=14n
let held[9] = lag_deg
let held[10] = rf_peak

* Each step's held difference, the stage gain, the lag and the tone's peak, by index
setplot const
let k = 0
while k < 11
  let value = held[k]
  echo held $&k = $&value
  let k = k + 1
end
rusage time
.endc
.end
