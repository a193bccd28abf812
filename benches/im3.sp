Choir third-order intermodulation, tones at 10 and 12.5 MHz
.include ip_bench.spice
.include ../spice/choir.spice

* Transmit: enabled, no trim
ven en 0 {vdd}
vtrim trim 0 0

.param amp1=0.075 amp2=0 f1=10e6 f2=12.5e6
.option method=gear reltol=1e-4
.save v(rfp) v(rfn)

.control
set nfreqs=250
set fourgridsize=65536

* Find the gain with one 10 MHz tone at half scale, over the last 100 ns (5000 steps of 20 ps)
tran 20p 150n 0 20p
linearize v(rfp) v(rfn)
let vout = v(rfp)-v(rfn)
let last = length(vout)-1
let first = last-5000
let window = vout[first,last]
let moment = time[first,last]
let inphase = 2*mean(window*cos(2*pi*610e6*moment))
let quadrature = 2*mean(window*sin(2*pi*610e6*moment))
let gain = sqrt(inphase^2+quadrature^2)/0.075
print gain

* Set each tone for -18 dBm into 100 ohm, then run both over their 400 ns common period after 50 ns
let tone = sqrt(2*100*1e-3*10^(-1.8))/gain
print tone
alterparam amp1 = $&tone
alterparam amp2 = $&tone
reset
tran 20p 450n 0 20p
let vout = v(rfp)-v(rfn)
fourier 2.5e6 vout

let sim_ns = 600
print sim_ns
rusage time
.endc
.end
