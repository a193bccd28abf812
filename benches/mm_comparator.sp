Choir comparator input offset at the detector's output level, for mismatch

vdd vdd 0 {vdd}

* Held samples at the detector's level, through the hold capacitors' source
* detector_level comes from mm_comparator_level.sp, run ahead of this deck by scripts/chain.tcl.
vinp srcp 0 {detector_level}
vinn srcn 0 {detector_level}
rinp srcp inp 1k
rinn srcn inn 1k
chp inp 0 1p
chn inn 0 1p

* One compare: clock high from 2 ns, read 28 ns later, inputs in direct order
vclk clk 0 pwl(0 0 2n 0 2.1n {vdd} 40n {vdd} 40.1n 0)
vswap cswap 0 0
xcmp vdd 0 inp inn clk cswap out choir_comparator
cout out 0 5f

* test current into the pair's gate behind the direct input switch
iprobe 0 xcmp.ip dc 0 ac 0

.control
op
let half = v(vdd) / 2
set middle = $&half
let level = v(srcp)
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

* Resistance of the direct input switch at the level, clock low
alter vinp dc = $detlevel
alter vinn dc = $detlevel
alter @iprobe[acmag] = 1u
ac lin 1 1e6 1e6
let switch_kohm = abs(v(xcmp.ip) - v(inp)) / 1e-6 / 1000
set switch_value = $&switch_kohm
setplot const
let input_switch_kohm = $switch_value

* A result at the edge of the window is no measure, so it prints no offset
let comparator_offset_mv = 1000 * (low + high) / 2
let resolution_mv = 1000 * (high - low)
let input_cm_v = $detlevel
print resolution_mv input_cm_v input_switch_kohm
if abs(comparator_offset_mv) < 99
  print comparator_offset_mv
else
  echo "the offset reached the edge of the search window"
end
rusage time
.endc
.end
