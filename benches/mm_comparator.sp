Choir comparator input offset, for mismatch
vdd vdd 0 {vdd}

* Held samples at the detector's output level, through the hold capacitors' source
.param detcm=0.79
vinp srcp 0 {detcm}
vinn srcn 0 {detcm}
rinp srcp inp 1k
rinn srcn inn 1k
chp inp 0 1p
chn inn 0 1p

* One compare: clock high from 10 to 40 ns, inputs in direct order
vclk clk 0 pwl(0 0 10n 0 10.1n {vdd} 40n {vdd} 40.1n 0)
vswap cswap 0 0
xcmp vdd 0 inp inn clk cswap out choir_comparator
cout out 0 5f

.control
op
let half = v(vdd) / 2
let level = v(srcp)
set middle = $&half
set detlevel = $&level

* Halve the window on the input difference, one compare a step; results in the constant plot
setplot const
let low = -0.03
let high = 0.03
let step = 0
while step < 12
  let trial = (low + high) / 2
  let plus = $detlevel + trial / 2
  let minus = $detlevel - trial / 2
  alter vinp dc = $&plus
  alter vinn dc = $&minus
  tran 20p 38n
  if v(out)[length(v(out)) - 1] > $middle
    setplot const
    let high = trial
  else
    setplot const
    let low = trial
  end
  let step = step + 1
end

let comparator_offset_mv = 1000 * (low + high) / 2
let resolution_mv = 1000 * (high - low)
print comparator_offset_mv resolution_mv
rusage time
.endc
.end
