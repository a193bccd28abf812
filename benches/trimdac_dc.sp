Choir trim DAC into the biquad
vdd vdd 0 {vdd}
iref0 vdd nb 10u
xmb nb nb 0 0 sg13_lv_nmos w=4u l=1u ng=1

* baseband held at its common mode behind 500 ohm a side
vcm cm 0 0.7
r1 cm inp 500
r2 cm inn 500

* code bits, c5 is the MSB
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0

* DAC into node 1 through current probes, biquad at code 0 with its loops closed
vlow low 0 0
xdac vdd 0 c0 c1 c2 c3 c4 c5 dacp dacn nb choir_trimdac
vprobep dacp n1p 0
vproben dacn n1n 0
xbq vdd 0 inp inn outp outn n1p n1n low low low low nb cm1 cm1 cm2 cm2 choir_biquad
xc1 outp 0 cparasitic C=30f
xc2 outp 0 cparasitic C=30f
xc3 outp 0 cparasitic C=30f
xc4 outn 0 cparasitic C=30f
xc5 outn 0 cparasitic C=30f
xc6 outn 0 cparasitic C=30f

.control
* read the supply of this corner for the logic-high level
op
let supply = v(vdd)
set high = $&supply

* step through every code, keeping the results in variables across plots
set previous = -1e9
set smallest_step = 1e9
set largest_step = -1e9
set index = 0
while $index < 64
  let rest = $index
  foreach bit 0 1 2 3 4 5
    if rest - 2 * floor(rest / 2) > 0.5
      alter vc$bit dc = $high
    else
      alter vc$bit dc = 0
    end
    let rest = floor(rest / 2)
  end
  op
  let current_ua = (i(vprobep) - i(vproben)) * 1e6
  let output_mv = (v(outp) - v(outn)) * 1e3
  let common_v = (v(outp) + v(outn)) / 2
  let supply_ua = -i(vdd) * 1e6
  set current_$index = $&current_ua
  set output_$index = $&output_mv
  set common_$index = $&common_v
  set supply_$index = $&supply_ua
  let step = current_ua - $previous
  if $index > 0
    if step < $smallest_step
      set smallest_step = $&step
    end
    if step > $largest_step
      set largest_step = $&step
    end
  end
  set previous = $&current_ua
  echo "code $index: differential current $&current_ua uA, output $&output_mv mV"
  let next = $index + 1
  set index = $&next
end

* report the step, the range, the output step and the worst steps against the mean LSB
let lsb_ua = ($current_33 - $current_31) / 2
let mid_ua = $current_32
let range_ua = ($current_63 - $current_0) / 2
let lsb_mv = ($output_33 - $output_31) / 2
let vout_cm = $common_32
let supply_ua = $supply_32
let mean_step = ($current_63 - $current_0) / 63
let dnl_min_lsb = $smallest_step / mean_step - 1
let dnl_max_lsb = $largest_step / mean_step - 1
let monotonic = 0
if $smallest_step > 0
  let monotonic = 1
end
print lsb_ua mid_ua range_ua lsb_mv vout_cm supply_ua dnl_min_lsb dnl_max_lsb monotonic
.endc
.end
