Choir third-order intermodulation, tones at 10 and 12.5 MHz
.include ip_bench.spice
.include ../spice/choir_analog.spice

* Analog top with its trim codes at mid-scale, the state the trim logic holds after reset.
* The logic runs in d_cosim, which stalls after ngspice's reset, and this bench needs a reset to
* set its tone level; in transmit the logic only holds its codes, so the bench holds them instead.
xdut vdd 0 bbi_p bbi_n bbq_p bbq_n lo0 lo45 lo90 lo135 lo180 lo225 lo270 lo315
+ iref en bw0 bw1 bw2 bw3 rfp rfn ci0 ci1 ci2 ci3 ci4 ci5 cq0 cq1 cq2 cq3 cq4 cq5
+ den selq swap hold_a hold_b cmp_clk cmp_swap cmp_out choir_analog
vcodehigh codehigh 0 {vdd}
rci5 codehigh ci5 1k
rcq5 codehigh cq5 1k
rci4 ci4 0 1k
rci3 ci3 0 1k
rci2 ci2 0 1k
rci1 ci1 0 1k
rci0 ci0 0 1k
rcq4 cq4 0 1k
rcq3 cq3 0 1k
rcq2 cq2 0 1k
rcq1 cq1 0 1k
rcq0 cq0 0 1k
rden den 0 1k
rselq selq 0 1k
rswap swap 0 1k
rhold_a hold_a 0 1k
rhold_b hold_b 0 1k
rcmp_clk cmp_clk 0 1k
rcmp_swap cmp_swap 0 1k

* Transmit: enabled, no trim
ven en 0 {vdd}
vtrim trim 0 0

.param amp1=0.13 amp2=0 f1=10e6 f2=12.5e6
.option method=gear reltol=1e-4
.save v(rfp) v(rfn)

.control
set nfreqs=250
set fourgridsize=65536

* Find the gain with one tone whose compression matches each of the two tones at -18 dBm (a
* single tone of sqrt(3) times their amplitude, to third order). With I = cos and Q = -sin its
* envelope is flat, so 20 periods of the carrier after 52 ns give its amplitude; the step puts
* exactly 80 points in a period.
tran 20.4918p 85n 0 20p
linearize v(rfp) v(rfn)
let vout = v(rfp)-v(rfn)
let last = length(vout)-1
let first = last-1600
let window = vout[first,last-1]
let moment = time[first,last-1]
let inphase = 2*mean(window*cos(2*pi*610e6*moment))
let quadrature = 2*mean(window*sin(2*pi*610e6*moment))
let gain = sqrt(inphase^2+quadrature^2)/0.13
print gain
set gainvalue = $&gain

* Set each tone for -18 dBm into 100 ohm and run both over their 400 ns common period after 50 ns;
* a tone more than 0.35 dB off takes one more run at corrected amplitudes. The loop's values
* live in the constant plot, which every run's plot can see.
setplot const
let simulated = 85
let target = sqrt(2*100*1e-3*10^(-1.8))
let tone = target/$gainvalue
let other = tone
let attempt = 0
while attempt < 2
  alterparam amp1 = $&tone
  alterparam amp2 = $&other
  reset
  tran 20p 450n 0 20p
  let simulated = simulated + 450
  linearize v(rfp) v(rfn)
  let vout = v(rfp)-v(rfn)
  let last = length(vout)-1
  let first = last-20000
  let window = vout[first,last-1]
  let moment = time[first,last-1]
  let one = 2*sqrt(mean(window*cos(2*pi*610e6*moment))^2+mean(window*sin(2*pi*610e6*moment))^2)
  let two = 2*sqrt(mean(window*cos(2*pi*612.5e6*moment))^2+mean(window*sin(2*pi*612.5e6*moment))^2)
  let error_db = 20*log10(one/target)
  let other_error_db = 20*log10(two/target)
  print tone other error_db other_error_db
  if abs(error_db) < 0.35 and abs(other_error_db) < 0.35
    break
  end
  let tone = tone/10^(error_db/20)
  let other = other/10^(other_error_db/20)
  let attempt = attempt + 1
end
fourier 2.5e6 vout

let sim_ns = simulated
print sim_ns
rusage time
.endc
.end
