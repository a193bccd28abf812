choir_detector axis: an fLO tone stepped through 360 degrees at rfp/rfn

.param flo = 600e6
.param tlo = {1/flo}

* A 10 mV tone compressed stage 2 to about 19 dB of gain against its settled 28.5 dB. At 2 mV peak
* differential, three LSB steps at rfp - rfn, the stages stay linear. Each half step lasts five
* time constants of the 20 ns low-pass, far shorter than the sequence of choir_trim, to keep the run short.
.param amp = 2m
.param tstep = 200n
.param ta = 95n
.param tb = 195n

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

* Tone phase in degrees of delay after the fundamental of lo0 (peak a quarter period after its
* rising edge), 0, 90, 180 and 270 for the I set, then again for the Q set. The detector is linear
* in its input, so A - B follows exactly a + b cos + c sin of the phase and four steps fit it.
vph ph 0 pwl(0 0 {1*tstep} 0 {1*tstep+1n} 90 {2*tstep} 90 {2*tstep+1n} 180 {3*tstep} 180 {3*tstep+1n} 270
+ {4*tstep} 270 {4*tstep+1n} 0 {5*tstep} 0 {5*tstep+1n} 90 {6*tstep} 90 {6*tstep+1n} 180
+ {7*tstep} 180 {7*tstep+1n} 270)
bsp srcp 0 v = 0.86 + {amp/2} * cos({2*pi*flo}*time - pi/2 - pi/180*v(ph))
bsn srcn 0 v = 0.86 - {amp/2} * cos({2*pi*flo}*time - pi/2 - pi/180*v(ph))

* driver output impedance and load
rsp srcp rfp 50
rsn srcn rfn 50
cload rfp rfn 1p

* controls: per step, track direct, hold A, swap, hold B
vden den 0 {vdd}
vselq selq 0 pwl(0 0 {4*tstep} 0 {4*tstep+1n} {vdd})
vswap swap 0 pulse(0 {vdd} {ta+2n} 1n 1n {tstep-ta-4n} {tstep})
vha hold_a 0 pulse(0 {vdd} {ta} 1n 1n {tstep-ta-3n} {tstep})
vhb hold_b 0 pulse(0 {vdd} {tb} 1n 1n {tstep-tb-3n} {tstep})

xdut vdd 0 rfp rfn lo0 lo45 lo90 lo135 lo180 lo225 lo270 lo315 den selq swap hold_a hold_b nbx outa outb
+ choir_detector

.save v(outa) v(outb) v(rfp) v(rfn) v(srcp) v(srcn) v(s0) v(hold_b) v(vdd)

* A 40 ps step limit: against 10 ps the axes moved by 0.07 degrees and the gains by 0.02 dB. The
* default relative tolerance moved the axes by 1.4 degrees at slow_cold, so the usual one stays.
.tran 10p {8*tstep} 0 40p

.control
run

* A - B at the end of each step
let half = v(vdd)[0] / 2
let n = 8
let ab = vector(n)
let k = 0
while k < n
  let kk = k + 1
  meas tran thb when v(hold_b)=$&half rise=$&kk
  let tm = thb + 3e-9
  meas tran va find v(outa) at=$&tm
  meas tran vb find v(outb) at=$&tm
  let ab[k] = va - vb
  let k = k + 1
end

* lag of the tone at rfp/rfn behind its source, from zero crossings in the first step
let tone_src = v(srcp) - v(srcn)
let tone_rf = v(rfp) - v(rfn)
meas tran t_src when tone_src=0 rise=50
meas tran t_rf when tone_rf=0 rise=50
meas tran t_lo trig v(s0) val=$&half rise=50 targ v(s0) val=$&half rise=51
let lag_deg = (t_rf - t_src) / t_lo * 360
meas tran rf_peak max tone_rf from=100n to=190n

* first harmonic over the four steps of each set
let ci = (ab[0] - ab[2]) / 2
let si = (ab[1] - ab[3]) / 2
let cq = (ab[4] - ab[6]) / 2
let sq = (ab[5] - ab[7]) / 2
let axis_i_deg = 180 / pi * atan(si / ci) + (ci lt 0) * 180 + lag_deg
let axis_q_deg = 180 / pi * atan(sq / cq) + (cq lt 0) * 180 + lag_deg - 90
let gain_i = sqrt(ci^2 + si^2) / rf_peak
let gain_q = sqrt(cq^2 + sq^2) / rf_peak
let gain_i_db = db(gain_i)
let gain_q_db = db(gain_q)
let offset_i_mv = 1000 * mean(ab[0,3])
let offset_q_mv = 1000 * mean(ab[4,7])
print ab
print lag_deg rf_peak axis_i_deg axis_q_deg gain_i_db gain_q_db offset_i_mv offset_q_mv
rusage time
.endc
.end
