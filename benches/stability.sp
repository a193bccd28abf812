Choir biquad common-mode loop stability
vdd vdd 0 {vdd}
vcm cm 0 0.7
vlow low 0 0
vhigh high 0 {vdd}

* Every copy has its own bias diode and source resistors, so the injection in one copy
* cannot reach another through a shared node.
.subckt loaded_biquad vdd cm bw cmo1 cml1 cmo2 cml2
iref0 vdd nb 10u
xmb nb nb 0 0 sg13_lv_nmos w=4u l=1u ng=1
r1 cm inp 500
r2 cm inn 500
x1 vdd 0 inp inn outp outn n1p n1n bw bw bw bw nb cmo1 cml1 cmo2 cml2 choir_biquad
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

* Each loop is broken at its load-gate net (x = cml side, y = cmo side) in two copies:
* one with a series voltage injection and one with a shunt current injection.

* loop 1, code 0
xb_loop1_code0_v vdd cm low y_loop1_code0_v x_loop1_code0_v c_loop1_code0_v c_loop1_code0_v loaded_biquad
vi_loop1_code0_v x_loop1_code0_v y_loop1_code0_v dc 0 ac 1
xb_loop1_code0_i vdd cm low y_loop1_code0_i x_loop1_code0_i c_loop1_code0_i c_loop1_code0_i loaded_biquad
vi_loop1_code0_i x_loop1_code0_i y_loop1_code0_i dc 0 ac 0
ii_loop1_code0_i 0 x_loop1_code0_i dc 0 ac 1

* loop 2, code 0
xb_loop2_code0_v vdd cm low c_loop2_code0_v c_loop2_code0_v y_loop2_code0_v x_loop2_code0_v loaded_biquad
vi_loop2_code0_v x_loop2_code0_v y_loop2_code0_v dc 0 ac 1
xb_loop2_code0_i vdd cm low c_loop2_code0_i c_loop2_code0_i y_loop2_code0_i x_loop2_code0_i loaded_biquad
vi_loop2_code0_i x_loop2_code0_i y_loop2_code0_i dc 0 ac 0
ii_loop2_code0_i 0 x_loop2_code0_i dc 0 ac 1

* loop 1, code 15
xb_loop1_code15_v vdd cm high y_loop1_code15_v x_loop1_code15_v c_loop1_code15_v c_loop1_code15_v loaded_biquad
vi_loop1_code15_v x_loop1_code15_v y_loop1_code15_v dc 0 ac 1
xb_loop1_code15_i vdd cm high y_loop1_code15_i x_loop1_code15_i c_loop1_code15_i c_loop1_code15_i loaded_biquad
vi_loop1_code15_i x_loop1_code15_i y_loop1_code15_i dc 0 ac 0
ii_loop1_code15_i 0 x_loop1_code15_i dc 0 ac 1

* loop 2, code 15
xb_loop2_code15_v vdd cm high c_loop2_code15_v c_loop2_code15_v y_loop2_code15_v x_loop2_code15_v loaded_biquad
vi_loop2_code15_v x_loop2_code15_v y_loop2_code15_v dc 0 ac 1
xb_loop2_code15_i vdd cm high c_loop2_code15_i c_loop2_code15_i y_loop2_code15_i x_loop2_code15_i loaded_biquad
vi_loop2_code15_i x_loop2_code15_i y_loop2_code15_i dc 0 ac 0
ii_loop2_code15_i 0 x_loop2_code15_i dc 0 ac 1

.save v(x_loop1_code0_v) v(y_loop1_code0_v) i(vi_loop1_code0_i) v(x_loop2_code0_v) v(y_loop2_code0_v) i(vi_loop2_code0_i) v(x_loop1_code15_v) v(y_loop1_code15_v) i(vi_loop1_code15_i) v(x_loop2_code15_v) v(y_loop2_code15_v) i(vi_loop2_code15_i)

.control
* sweep every broken loop at once
ac dec 40 1k 5G
let f = real(frequency)
let npoints = length(f)

* Each loop gain is Middlebrook's T = (Tv Ti - 1) / (Tv + Ti + 2), which keeps the loading of both
* sides of the break. The phase is unwrapped from DC and starts at -180 deg where the DC loop gain
* is negative, so a loop of the wrong sense reads a margin near or below zero.

* combine the two injections of loop1 code0
let tv = -v(y_loop1_code0_v) / v(x_loop1_code0_v)
let ti = -i(vi_loop1_code0_i) / (i(vi_loop1_code0_i) - 1)
let t = (tv * ti - 1) / (tv + ti + 2)
echo "loop1_code0"
let mag = abs(t)
let phase = cph(t) * 180 / pi
if real(t[0]) >= 0
  let phase = phase - 360 * floor(phase[0] / 360 + 0.5)
else
  let phase = phase - 360 * floor(phase[0] / 360 + 1)
end
let loop_gain_db = db(mag[0])
print loop_gain_db
let k = 1
while k < npoints
  if mag[k] < 1
    if mag[k-1] >= 1
      let x = (0 - db(mag[k-1])) / (db(mag[k]) - db(mag[k-1]))
      let unity_mhz = exp(ln(f[k-1]) + x * (ln(f[k]) - ln(f[k-1]))) / 1e6
      let phase_margin_deg = 180 + phase[k-1] + x * (phase[k] - phase[k-1])
      print unity_mhz phase_margin_deg
    else
      echo "no unity-gain crossing: the loop gain is below 1 at the lowest frequency"
    end
    break
  end
  let k = k + 1
end

* combine the two injections of loop2 code0
let tv = -v(y_loop2_code0_v) / v(x_loop2_code0_v)
let ti = -i(vi_loop2_code0_i) / (i(vi_loop2_code0_i) - 1)
let t = (tv * ti - 1) / (tv + ti + 2)
echo "loop2_code0"
let mag = abs(t)
let phase = cph(t) * 180 / pi
if real(t[0]) >= 0
  let phase = phase - 360 * floor(phase[0] / 360 + 0.5)
else
  let phase = phase - 360 * floor(phase[0] / 360 + 1)
end
let loop_gain_db = db(mag[0])
print loop_gain_db
let k = 1
while k < npoints
  if mag[k] < 1
    if mag[k-1] >= 1
      let x = (0 - db(mag[k-1])) / (db(mag[k]) - db(mag[k-1]))
      let unity_mhz = exp(ln(f[k-1]) + x * (ln(f[k]) - ln(f[k-1]))) / 1e6
      let phase_margin_deg = 180 + phase[k-1] + x * (phase[k] - phase[k-1])
      print unity_mhz phase_margin_deg
    else
      echo "no unity-gain crossing: the loop gain is below 1 at the lowest frequency"
    end
    break
  end
  let k = k + 1
end

* combine the two injections of loop1 code15
let tv = -v(y_loop1_code15_v) / v(x_loop1_code15_v)
let ti = -i(vi_loop1_code15_i) / (i(vi_loop1_code15_i) - 1)
let t = (tv * ti - 1) / (tv + ti + 2)
echo "loop1_code15"
let mag = abs(t)
let phase = cph(t) * 180 / pi
if real(t[0]) >= 0
  let phase = phase - 360 * floor(phase[0] / 360 + 0.5)
else
  let phase = phase - 360 * floor(phase[0] / 360 + 1)
end
let loop_gain_db = db(mag[0])
print loop_gain_db
let k = 1
while k < npoints
  if mag[k] < 1
    if mag[k-1] >= 1
      let x = (0 - db(mag[k-1])) / (db(mag[k]) - db(mag[k-1]))
      let unity_mhz = exp(ln(f[k-1]) + x * (ln(f[k]) - ln(f[k-1]))) / 1e6
      let phase_margin_deg = 180 + phase[k-1] + x * (phase[k] - phase[k-1])
      print unity_mhz phase_margin_deg
    else
      echo "no unity-gain crossing: the loop gain is below 1 at the lowest frequency"
    end
    break
  end
  let k = k + 1
end

* combine the two injections of loop2 code15
let tv = -v(y_loop2_code15_v) / v(x_loop2_code15_v)
let ti = -i(vi_loop2_code15_i) / (i(vi_loop2_code15_i) - 1)
let t = (tv * ti - 1) / (tv + ti + 2)
echo "loop2_code15"
let mag = abs(t)
let phase = cph(t) * 180 / pi
if real(t[0]) >= 0
  let phase = phase - 360 * floor(phase[0] / 360 + 0.5)
else
  let phase = phase - 360 * floor(phase[0] / 360 + 1)
end
let loop_gain_db = db(mag[0])
print loop_gain_db
let k = 1
while k < npoints
  if mag[k] < 1
    if mag[k-1] >= 1
      let x = (0 - db(mag[k-1])) / (db(mag[k]) - db(mag[k-1]))
      let unity_mhz = exp(ln(f[k-1]) + x * (ln(f[k]) - ln(f[k-1]))) / 1e6
      let phase_margin_deg = 180 + phase[k-1] + x * (phase[k] - phase[k-1])
      print unity_mhz phase_margin_deg
    else
      echo "no unity-gain crossing: the loop gain is below 1 at the lowest frequency"
    end
    break
  end
  let k = k + 1
end

.endc
.end
