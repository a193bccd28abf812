Choir biquad two-tone intermodulation
vdd vdd 0 {vdd}

* Separate supplies, so the biquad's own current can be read
vprobe_biquad vdd vdd_biquad 0
vprobe_dac vdd vdd_dac 0

* Two DAC tones of 0.165 V peak differential each (1.1 times full scale together), 0.70 V common mode
* Each side starts at its common mode and joins its tones at a zero crossing.
.param tone=0.165 f1=10e6 f2=12.5e6
vcm cm 0 0.7
vt1p t1p cm sin(0 {tone/2} {f1} 0 0 0)
vt2p srcp t1p sin(0 {tone/2} {f2} 0 0 0)
vt1n t1n cm sin(0 {-tone/2} {f1} 0 0 0)
vt2n srcn t1n sin(0 {-tone/2} {f2} 0 0 0)
rsrcp srcp inp 500
rsrcn srcn inn 500

* Bias diode, shared by the biquad, its trim DAC and the followers as in the IP
iref0 vdd nb 10u
xmb nb nb 0 0 sg13_lv_nmos w=4u l=1u ng=1

* Biquad at code 0 with its loops closed, trim DAC at mid-scale on node 1
vlow low 0 0
vhigh high 0 {vdd}
xbq vdd_biquad 0 inp inn outp outn n1p n1n low low low low nb cm1 cm1 cm2 cm2 choir_biquad
xdac vdd_dac 0 low low low low low high n1p n1n nb 0 choir_trimdac

* Next stage: three follower pairs, each loaded by the average network load
xfollow_a vdd 0 outp outn fap fan nb choir_follower
xfollow_b vdd 0 outp outn fbp fbn nb choir_follower
xfollow_c vdd 0 outp outn fcp fcn nb choir_follower
rload_a fap fan 2k
rload_b fbp fbn 2k
rload_c fcp fcn 2k
xwire_p outp 0 cparasitic C=15f
xwire_n outn 0 cparasitic C=15f

.save v(inp) v(inn) v(outp) v(outn) v(n1p) v(n1n) i(vprobe_biquad) i(vprobe_dac)

.control
* Settle for 100 ns, then run the tones' 400 ns common period
tran 0.1n 500n 0 0.1n
linearize v(inp) v(inn) v(outp) v(outn) v(n1p) v(n1n) i(vprobe_biquad) i(vprobe_dac)
let last = length(time) - 1
let first = last - 4000
let moment = time[first,last-1]
let input = v(inp)[first,last-1] - v(inn)[first,last-1]
let output = v(outp)[first,last-1] - v(outn)[first,last-1]
let inner = v(n1p)[first,last-1] - v(n1n)[first,last-1]

* Fold the output at both tones and both third-order products
let w = 2 * pi * 10e6
let out_f1 = 2 * sqrt(mean(output * cos(w * moment))^2 + mean(output * sin(w * moment))^2)
let n1_f1 = 2 * sqrt(mean(inner * cos(w * moment))^2 + mean(inner * sin(w * moment))^2)
let in_f1 = 2 * sqrt(mean(input * cos(w * moment))^2 + mean(input * sin(w * moment))^2)
let w = 2 * pi * 12.5e6
let out_f2 = 2 * sqrt(mean(output * cos(w * moment))^2 + mean(output * sin(w * moment))^2)
let n1_f2 = 2 * sqrt(mean(inner * cos(w * moment))^2 + mean(inner * sin(w * moment))^2)
let w = 2 * pi * 7.5e6
let out_low = 2 * sqrt(mean(output * cos(w * moment))^2 + mean(output * sin(w * moment))^2)
let n1_low = 2 * sqrt(mean(inner * cos(w * moment))^2 + mean(inner * sin(w * moment))^2)
let w = 2 * pi * 15e6
let out_high = 2 * sqrt(mean(output * cos(w * moment))^2 + mean(output * sin(w * moment))^2)
let n1_high = 2 * sqrt(mean(inner * cos(w * moment))^2 + mean(inner * sin(w * moment))^2)

* Refer each product to the weaker carrier tone and keep the worse
let weaker = out_f1
if out_f2 < weaker
  let weaker = out_f2
end
let im3_low_dbc = 20 * log10(out_low / weaker)
let im3_high_dbc = 20 * log10(out_high / weaker)
let im3_dbc = im3_low_dbc
if im3_high_dbc > im3_dbc
  let im3_dbc = im3_high_dbc
end
let n1_weaker = n1_f1
if n1_f2 < n1_weaker
  let n1_weaker = n1_f2
end
let n1_im3_low_dbc = 20 * log10(n1_low / n1_weaker)
let n1_im3_high_dbc = 20 * log10(n1_high / n1_weaker)
print im3_low_dbc im3_high_dbc im3_dbc n1_im3_low_dbc n1_im3_high_dbc

* Swings: tones in mV, node 1 against the output, and both peaks over the window
let in_tone_mv = in_f1 * 1e3
let out_tone1_mv = out_f1 * 1e3
let out_tone2_mv = out_f2 * 1e3
let n1_over_out_db = 20 * log10((n1_f1 + n1_f2) / (out_f1 + out_f2))
let out_peak_mv = vecmax(abs(output)) * 1e3
let n1_peak_mv = vecmax(abs(inner)) * 1e3
print in_tone_mv out_tone1_mv out_tone2_mv n1_over_out_db out_peak_mv n1_peak_mv

* Currents over the window
let biquad_ma = mean(i(vprobe_biquad)[first,last-1]) * 1e3
let dac_ua = mean(i(vprobe_dac)[first,last-1]) * 1e6
print biquad_ma dac_ua

let sim_ns = 500
print sim_ns
rusage time
.endc
.end
