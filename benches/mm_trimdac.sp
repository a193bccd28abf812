Choir trim DAC over its 64 codes into the biquad
vdd vdd 0 {vdd}
iref0 vdd nb 10u
xmb nb nb 0 0 sg13_lv_nmos w=4u l=1u ng=1

* baseband held at its common mode behind 500 ohm a side
vcm cm 0 0.7
r1 cm inp 500
r2 cm inn 500

* code bits, c5 is the MSB, and the half-unit cell's switch
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vhalf half 0 0

* DAC into node 1 through current probes, biquad at code 0 with its loops closed
vlow low 0 0
xdac vdd 0 c0 c1 c2 c3 c4 c5 dacp dacn nb half choir_trimdac
vprobep dacp n1p 0
vproben dacn n1n 0
xbq vdd 0 inp inn outp outn n1p n1n low low low low nb cm1 cm1 cm2 cm2 choir_biquad

* Every operating point from scratch failed its first Newton run and went on to gmin stepping;
* going straight to it halves the run, with the same figures to ten digits
.option noopiter
.control
op
let supply = v(vdd)
set high = $&supply

* Step through every code; results live in the constant plot, which each operating point can see
setplot const
let current = vector(64) * 0
let output = vector(64) * 0
let common = vector(64) * 0
let supply_current = vector(64) * 0
let code = 0
while code < 64
  let rest = code
  foreach bit 0 1 2 3 4 5
    if rest - 2 * floor(rest / 2) > 0.5
      alter vc$bit dc = $high
    else
      alter vc$bit dc = 0
    end
    let rest = floor(rest / 2)
  end
  op
  let current[code] = (i(vprobep) - i(vproben)) * 1e6
  let output[code] = (v(outp) - v(outn)) * 1e3
  let common[code] = (v(outp) + v(outn)) / 2
  let supply_current[code] = -i(vdd) * 1e6
  let code = code + 1
end

* Steps in LSB against the end-point line, and each bit's own current
let lsb = (current[63] - current[0]) / 63
let step = vector(63) * 0
let index = 0
while index < 63
  let step[index] = (current[index + 1] - current[index]) / lsb
  let index = index + 1
end
let bit = vector(6) * 0
foreach index 0 1 2 3 4 5
  let bit[$index] = current[2^$index] - current[0]
end

let dac_lsb_ua = lsb
let dac_step_min_lsb = vecmin(step)
let dac_dnl_worst_lsb = vecmax(abs(step - 1))
let dac_mid_ua = current[32]
let dac_range_ua = (current[63] - current[0]) / 2
let dac_lsb_mv = (output[33] - output[31]) / 2
let vout_cm = common[32]
let supply_ua = supply_current[32]
print dac_lsb_ua dac_step_min_lsb dac_dnl_worst_lsb dac_mid_ua dac_range_ua dac_lsb_mv vout_cm supply_ua
print bit

rusage time
.endc
.end
