* RF path from the follower inputs to the load, two tones, with the level search and the figures

.param tlo={1/600e6}
.param tedge=37.5p
.param f1=10e6 f2=12.5e6

* Tone amplitude a side at the source, and the second tone on or off
.param amp=0.07 two=0

* supplies split by block, reference and enables
vdd vdd 0 {vdd}
vddf vddf 0 {vdd}
vddl vddl 0 {vdd}
iref vdd iref 20u
ven en 0 {vdd}
vden den 0 0
xbias vdd 0 iref en den nb nbdet vgdrv choir_bias

* baseband behind the biquad output resistance, I = cos and Q = -sin
* The tones start at t = 0+ so that the operating point leaves the coupling capacitors at their running charge.
bbip sip 0 v = 0.7 + amp*u(time)*(cos(2*pi*f1*time) + two*cos(2*pi*f2*time))
bbin sin 0 v = 0.7 - amp*u(time)*(cos(2*pi*f1*time) + two*cos(2*pi*f2*time))
bbqp sqp 0 v = 0.7 - amp*u(time)*(sin(2*pi*f1*time) + two*sin(2*pi*f2*time))
bbqn sqn 0 v = 0.7 + amp*u(time)*(sin(2*pi*f1*time) + two*sin(2*pi*f2*time))
rbip sip bip {rsrc}
rbin sin bin {rsrc}
rbqp sqp bqp {rsrc}
rbqn sqn bqn {rsrc}

* eight LO phases through 50 ohm, each in its running state at t = 0
vlo0 slo0 0 pulse(0 {vdd} 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo1 slo1 0 pulse(0 {vdd} {tlo/8} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo2 slo2 0 pulse(0 {vdd} {2*tlo/8} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo3 slo3 0 pulse(0 {vdd} {3*tlo/8} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo4 slo4 0 pulse({vdd} 0 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo5 slo5 0 pulse({vdd} 0 {tlo/8} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo6 slo6 0 pulse({vdd} 0 {2*tlo/8} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo7 slo7 0 pulse({vdd} 0 {3*tlo/8} {tedge} {tedge} {tlo/2-tedge} {tlo})
rlo0 slo0 lo0 50
rlo1 slo1 lo45 50
rlo2 slo2 lo90 50
rlo3 slo3 lo135 50
rlo4 slo4 lo180 50
rlo5 slo5 lo225 50
rlo6 slo6 lo270 50
rlo7 slo7 lo315 50

* I channel
xfia vddf 0 bip bin fia_p fia_n nb choir_follower
xfib vddf 0 bip bin fib_p fib_n nb choir_follower
xfic vddf 0 bip bin fic_p fic_n nb choir_follower
xhi 0 fia_p fia_n fib_p fib_n fic_p fic_n gia_p gia_n gib_p gib_n gic_p gic_n
+ lo0 lo45 lo90 lo135 lo180 lo225 lo270 lo315 choir_hrm
xci 0 vgdrv gia_p gia_n gib_p gib_n gic_p gic_n dia_p dia_n dib_p dib_n dic_p dic_n choir_couple

* Q channel, its frame two phases on
xfqa vddf 0 bqp bqn fqa_p fqa_n nb choir_follower
xfqb vddf 0 bqp bqn fqb_p fqb_n nb choir_follower
xfqc vddf 0 bqp bqn fqc_p fqc_n nb choir_follower
xhq 0 fqa_p fqa_n fqb_p fqb_n fqc_p fqc_n gqa_p gqa_n gqb_p gqb_n gqc_p gqc_n
+ lo90 lo135 lo180 lo225 lo270 lo315 lo0 lo45 choir_hrm
xcq 0 vgdrv gqa_p gqa_n gqb_p gqb_n gqc_p gqc_n dqa_p dqa_n dqb_p dqb_n dqc_p dqc_n choir_couple

* driver and its load
xdrv 0 vcas rfp rfn dia_p dia_n dib_p dib_n dic_p dic_n dqa_p dqa_n dqb_p dqb_n dqc_p dqc_n choir_drv_array
xload vddl 0 rfp rfn nb vcas choir_drv_load

* PA driver input and detector coupling
rload rfp rfn 100
cload rfp rfn 1p
cdetp rfp 0 100f
cdetn rfn 0 100f

.option method=gear reltol=1e-4

.control
save v(rfp) v(rfn) v(gib_p) v(gib_n) v(fib_p) v(fib_n) i(vdd) i(vddf) i(vddl)
set target = 0.0563

* Find the gain with the first tone alone, at the amplitude a -18 dBm tone needs at typical
tran 5p 160n 60n 10p
linearize v(rfp) v(rfn)
let x = v(rfp) - v(rfn)
let npts = length(x) - 1
let w = x[0,npts-1]
let ph = 2*pi*(time[0,npts-1] - time[0])
let tone = 2*sqrt(mean(w*cos(610e6*ph))^2 + mean(w*sin(610e6*ph))^2)
print tone

* Set each tone for -18 dBm a tone, then run both over their 400 ns common period
let amp_tone = 0.07*$target/tone
print amp_tone
set amp_tone = "$&amp_tone"
alterparam amp = $amp_tone
alterparam two = 1
reset
tran 5p 500n 100n 10p
rusage time
linearize v(rfp) v(rfn) v(gib_p) v(gib_n) v(fib_p) v(fib_n) i(vdd) i(vddf) i(vddl)
let npts = length(time) - 1
let ph = 2*pi*(time[0,npts-1] - time[0])
let xo = v(rfp) - v(rfn)
let xg = v(gib_p) - v(gib_n)
let xf = v(fib_p) - v(fib_n)
let wo = xo[0,npts-1]
let wg = xg[0,npts-1]
let wf = xf[0,npts-1]

* tones and third-order products at the output, upper sideband
let o1 = 2*sqrt(mean(wo*cos(610e6*ph))^2 + mean(wo*sin(610e6*ph))^2)
let o2 = 2*sqrt(mean(wo*cos(612.5e6*ph))^2 + mean(wo*sin(612.5e6*ph))^2)
let o3 = 2*sqrt(mean(wo*cos(607.5e6*ph))^2 + mean(wo*sin(607.5e6*ph))^2)
let o4 = 2*sqrt(mean(wo*cos(615e6*ph))^2 + mean(wo*sin(615e6*ph))^2)
let tone1_dbm = 10*log10(o1^2/200/1e-3)
let tone2_dbm = 10*log10(o2^2/200/1e-3)
let im3_low_dbc = 20*log10(o3/min(o1,o2))
let im3_high_dbc = 20*log10(o4/min(o1,o2))
let im3_dbc = max(im3_low_dbc, im3_high_dbc)

* the same at group node b of I, both sidebands present
let g1 = 2*sqrt(mean(wg*cos(610e6*ph))^2 + mean(wg*sin(610e6*ph))^2)
let g2 = 2*sqrt(mean(wg*cos(612.5e6*ph))^2 + mean(wg*sin(612.5e6*ph))^2)
let g3 = 2*sqrt(mean(wg*cos(607.5e6*ph))^2 + mean(wg*sin(607.5e6*ph))^2)
let g4 = 2*sqrt(mean(wg*cos(615e6*ph))^2 + mean(wg*sin(615e6*ph))^2)
let group_im3_dbc = max(20*log10(g3/min(g1,g2)), 20*log10(g4/min(g1,g2)))

* and at the follower output, at baseband
let b1 = 2*sqrt(mean(wf*cos(10e6*ph))^2 + mean(wf*sin(10e6*ph))^2)
let b2 = 2*sqrt(mean(wf*cos(12.5e6*ph))^2 + mean(wf*sin(12.5e6*ph))^2)
let b3 = 2*sqrt(mean(wf*cos(7.5e6*ph))^2 + mean(wf*sin(7.5e6*ph))^2)
let b4 = 2*sqrt(mean(wf*cos(15e6*ph))^2 + mean(wf*sin(15e6*ph))^2)
let follower_im3_dbc = max(20*log10(b3/min(b1,b2)), 20*log10(b4/min(b1,b2)))

* currents by block
let idd_ma = -1000*mean(i(vdd)[0,npts-1] + i(vddf)[0,npts-1] + i(vddl)[0,npts-1])
let bias_ma = -1000*mean(i(vdd)[0,npts-1])
let follower_ma = -1000*mean(i(vddf)[0,npts-1])
let driver_ma = -1000*mean(i(vddl)[0,npts-1])
let rfp_mean_v = mean(v(rfp)[0,npts-1])
let sim_ns = 660
echo "amp_tone = $amp_tone"
print tone1_dbm tone2_dbm im3_low_dbc im3_high_dbc im3_dbc group_im3_dbc follower_im3_dbc
print idd_ma bias_ma follower_ma driver_ma rfp_mean_v sim_ns
.endc
