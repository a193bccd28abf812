choir_detector and choir_comparator: one trim decision for each sign of a leak on one axis

.param flo = 600e6
.param tlo = {1/flo}
.param tcase = 550n

* One LSB's step at rfp - rfn: 1.05 to 1.3 mV at the networks through the path's 0.545 V/V, so
* 0.57 to 0.71 mV peak; the smaller end is taken
.param leak = 0.57m

* The code's leak arrives 65 to 69 deg after the lo0 fundamental at 600 MHz (lrr fit, det_path)
.param lag = 67

* Axis of the leak, 0 for I and 1 for Q; each axis is a run of its own
.param axis = 0

* Every 25 ns edge of the sequence falls on an LO edge at 600 MHz, and one pair of such breakpoints
* (2.175 us) differs by a rounding error, where the time step collapsed. The sequence runs 0.37 ns late.
.param tshift = 0.37n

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

* Leak in degrees of delay after the fundamental of lo0, at the code's own phase: along an I code
* (lag) and against it (lag + 180), or along a Q code (lag + 90) and against it (lag + 270). The
* second case starts from the first one's held state of the opposite sign.
vph ph 0 pwl(0 {lag+90*axis} {tcase} {lag+90*axis} {tcase+1n} {lag+180+90*axis}) td={tshift}
bsp srcp 0 v = 0.86 + {leak/2} * cos({2*pi*flo}*time - pi/2 - pi/180*v(ph))
bsn srcn 0 v = 0.86 - {leak/2} * cos({2*pi*flo}*time - pi/2 - pi/180*v(ph))

* driver output impedance and load
rsp srcp rfp 50
rsn srcn rfn 50
cload rfp rfn 1p

* The sequence of choir_trim on its 25 ns clock, with the settle shortened to 200 ns and the
* swapped settle to 125 ns (ten and six time constants of the low-pass): settle, hold A, swap,
* hold B, compare direct, compare swapped, release. The settling error printed below shows it.
vden den 0 {vdd}
vselq selq 0 {vdd*axis}
vha hold_a 0 pwl(0 0 200n 0 200.1n {vdd} 550n {vdd} 550.1n 0 750n 0 750.1n {vdd} 1100n {vdd} 1100.1n
+ 0) td={tshift}
vswap swap 0 pwl(0 0 225n 0 225.1n {vdd} 550n {vdd} 550.1n 0 775n 0 775.1n {vdd} 1100n {vdd} 1100.1n
+ 0) td={tshift}
vhb hold_b 0 pwl(0 0 350n 0 350.1n {vdd} 550n {vdd} 550.1n 0 900n 0 900.1n {vdd} 1100n {vdd} 1100.1n
+ 0) td={tshift}
vcclk cmp_clk 0 pwl(0 0 375n 0 375.1n {vdd} 425n {vdd} 425.1n 0 475n 0 475.1n {vdd} 525n {vdd}
+ 525.1n 0 925n 0 925.1n {vdd} 975n {vdd} 975.1n 0 1025n 0 1025.1n {vdd} 1075n {vdd} 1075.1n 0) td={tshift}
vcswap cmp_swap 0 pwl(0 0 425n 0 425.1n {vdd} 550n {vdd} 550.1n 0 975n 0 975.1n {vdd} 1100n {vdd}
+ 1100.1n 0) td={tshift}

xdet vdd 0 rfp rfn lo0 lo45 lo90 lo135 lo180 lo225 lo270 lo315 den selq swap hold_a hold_b nbx outa outb
+ choir_detector
xcmp vdd 0 outa outb cmp_clk cmp_swap cmp_out choir_comparator
ccmp cmp_out 0 5f

* The default reltol moved the held differences by under 0.03 mV against 1e-4 and no decision (tt)
.option reltol=1e-3
.save v(outa) v(outb) v(cmp_out) v(hold_b) v(vdd)

* A 40 ps step limit in place of 10 ps moved no held value by more than 0.01 mV and no decision
* (paired runs at tt), and saves about a tenth of the run.
.tran 10p {2*tcase} 0 40p

.control
run
let half = v(vdd)[0] / 2

* held difference and the two compares of every case
let wrong = 0
let held = vector(2)
let k = 0
while k < 2
  let kk = k + 1
  meas tran tb when v(hold_b)=$&half rise=$&kk
  let tm = tb + 20e-9
  meas tran va find v(outa) at=$&tm
  meas tran vb find v(outb) at=$&tm
  let t1 = tb + 74.9e-9
  let t2 = tb + 174.9e-9
  meas tran o1 find v(cmp_out) at=$&t1
  meas tran o2 find v(cmp_out) at=$&t2
  let r1 = o1 gt half
  let r2 = o2 gt half
  let sign = 1 - 2 * (k eq 1)
  let wrong = wrong + ((sign gt 0) * (r1 eq 0 or r2 eq 1) + (sign lt 0) * (r1 eq 1 or r2 eq 0))
  let held_mv = 1000 * (va - vb)
  echo case $&k sign $&sign held $&held_mv mV r1 $&r1 r2 $&r2
  let held[k] = held_mv
  let k = k + 1
end
let wrong_decisions = wrong
let held_pos_mv = held[0]
let held_neg_mv = held[1]
print wrong_decisions held_pos_mv held_neg_mv

* Offsets after the mixer cancel in A - B, so what remains of a leak and its opposite is
* incomplete settling within the shortened sequence.
let settle_error_mv = (held[0] + held[1]) / 2
print settle_error_mv
rusage time
.endc
.end
