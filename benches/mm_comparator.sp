Choir comparator input offset at the detector's output level, for mismatch

vdd vdd 0 {vdd}

* Detector in trim mode, both holds tracking, with its own mismatch draw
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

* Held samples at that level, through the hold capacitors' source
vinp srcp 0 0.7
vinn srcn 0 0.7
rinp srcp inp 1k
rinn srcn inn 1k
chp inp 0 1p
chn inn 0 1p

* One compare: clock high from 2 ns, read 28 ns later, inputs in direct order
vclk clk 0 pwl(0 0 2n 0 2.1n {vdd} 40n {vdd} 40.1n 0)
vswap cswap 0 0
xcmp vdd 0 inp inn clk cswap out choir_comparator
cout out 0 5f

.control
op
let half = v(vdd) / 2
let level = (v(outa) + v(outb)) / 2
set middle = $&half
set detlevel = $&level

* Halve the window on the input difference, one compare a step; results in the constant plot
setplot const
let low = -0.1
let high = 0.1
let step = 0
while step < 11
  let trial = (low + high) / 2
  let plus = $detlevel + trial / 2
  let minus = $detlevel - trial / 2
  alter vinp dc = $&plus
  alter vinn dc = $&minus
  tran 50p 30n
  if v(out)[length(v(out)) - 1] > $middle
    setplot const
    let high = trial
  else
    setplot const
    let low = trial
  end
  let step = step + 1
end

* A result at the edge of the window is no measure, so it prints no offset
let comparator_offset_mv = 1000 * (low + high) / 2
let resolution_mv = 1000 * (high - low)
let input_cm_v = $detlevel
print resolution_mv input_cm_v
if abs(comparator_offset_mv) < 99
  print comparator_offset_mv
else
  echo "the offset reached the edge of the search window"
end
rusage time
.endc
.end
