Choir biquad frequency response
vdd vdd 0 {vdd}

* baseband source, 0.70 V common mode
vcm cm 0 0.7
vinp sp cm dc 0 ac 0.5
vinn sn cm dc 0 ac -0.5

* bandwidth codes
vlow low 0 0
vhigh high 0 {vdd}

* biquad with its own bias diode and 500 ohm sources, its trim DAC at mid-scale and three loaded follower pairs
.subckt loaded_biquad vdd sp sn bw outp outn n1p n1n
iref0 vdd nb 10u
xmb nb nb 0 0 sg13_lv_nmos w=4u l=1u ng=1
r1 sp inp 500
r2 sn inn 500
x1 vdd 0 inp inn outp outn n1p n1n bw bw bw bw nb cmo1 cmo1 cmo2 cmo2 choir_biquad
vlow0 low0 0 0
vhigh0 high0 vdd 0
xdac vdd 0 low0 low0 low0 low0 low0 high0 n1p n1n nb 0 choir_trimdac
xfollow_a vdd 0 outp outn fap fan nb choir_follower
xfollow_b vdd 0 outp outn fbp fbn nb choir_follower
xfollow_c vdd 0 outp outn fcp fcn nb choir_follower
rload_a fap fan 2k
rload_b fbp fbn 2k
rload_c fcp fcn 2k
xwire_p outp 0 cparasitic C=15f
xwire_n outn 0 cparasitic C=15f
.ends

* code 0 and code 15, common-mode loops closed
x0 vdd sp sn low o0p o0n a0p a0n loaded_biquad
x15 vdd sp sn high o15p o15n a15p a15n loaded_biquad

.save v(o0p) v(o0n) v(o15p) v(o15n) v(a0p) v(a0n) v(a15p) v(a15n) i(vdd)

.control
* report the operating point
op
let vout_cm = (v(o0p) + v(o0n)) / 2
let n1_cm = (v(a0p) + v(a0n)) / 2
print vout_cm n1_cm
let vout_cm = (v(o15p) + v(o15n)) / 2
print vout_cm
let idd_ua = -i(vdd) * 1e6
echo "supply of two biquads and their bias diodes: $&idd_ua uA"

* sweep the response
ac dec 40 100k 500Meg
let f = real(frequency)
let gain0 = db(v(o0p) - v(o0n))
let gain15 = db(v(o15p) - v(o15n))
let npoints = length(f)

* measure code 0
let dc_gain_db = gain0[0]
let peaking_db = vecmax(gain0) - gain0[0]
print dc_gain_db peaking_db
let target = gain0[0] - 3
let k = 1
while k < npoints
  if gain0[k] < target
    let x = (target - gain0[k-1]) / (gain0[k] - gain0[k-1])
    let f3db_code0_mhz = exp(ln(f[k-1]) + x * (ln(f[k]) - ln(f[k-1]))) / 1e6
    print f3db_code0_mhz
    break
  end
  let k = k + 1
end

* Q and f0 of a second-order fit through the -3 dB point and the gain at half that frequency
let k = 1
while k < npoints
  if f[k] > f3db_code0_mhz * 1e6 / 2
    let x = (ln(f3db_code0_mhz * 1e6 / 2) - ln(f[k-1])) / (ln(f[k]) - ln(f[k-1]))
    let ratio = 10^(-2 * (gain0[k-1] + x * (gain0[k] - gain0[k-1]) - gain0[0]) / 20)
    break
  end
  let k = k + 1
end
let u = sqrt((1.25 - ratio) * 16 / 3)
let q_code0 = sqrt(u / (2 - (1 - u)^2))
let f0_code0_mhz = f3db_code0_mhz / sqrt(u)
print f0_code0_mhz q_code0

* measure code 15
let dc_gain_db = gain15[0]
let peaking_db = vecmax(gain15) - gain15[0]
print dc_gain_db peaking_db
let target = gain15[0] - 3
let k = 1
while k < npoints
  if gain15[k] < target
    let x = (target - gain15[k-1]) / (gain15[k] - gain15[k-1])
    let f3db_code15_mhz = exp(ln(f[k-1]) + x * (ln(f[k]) - ln(f[k-1]))) / 1e6
    print f3db_code15_mhz
    break
  end
  let k = k + 1
end

* Q and f0 of a second-order fit through the -3 dB point and the gain at half that frequency
let k = 1
while k < npoints
  if f[k] > f3db_code15_mhz * 1e6 / 2
    let x = (ln(f3db_code15_mhz * 1e6 / 2) - ln(f[k-1])) / (ln(f[k]) - ln(f[k-1]))
    let ratio = 10^(-2 * (gain15[k-1] + x * (gain15[k] - gain15[k-1]) - gain15[0]) / 20)
    break
  end
  let k = k + 1
end
let u = sqrt((1.25 - ratio) * 16 / 3)
let q_code15 = sqrt(u / (2 - (1 - u)^2))
let f0_code15_mhz = f3db_code15_mhz / sqrt(u)
print f0_code15_mhz q_code15
.endc
.end
