RF path from the follower inputs to the driver output

.param tlo={1/600e6}
.param tedge=37.5p
.param fbb=10e6

* supply, reference and enables
vdd vdd 0 {vdd}
iref vdd iref 20u
ven en 0 {vdd}
vden den 0 0
xbias vdd 0 iref en den nb nbdet vgdrv choir_bias

* baseband behind the biquad output resistance, I = cos and Q = -sin
* Each side sits at its common mode at the operating point, which so charges the coupling capacitors
* to their running charge, and joins its tone at a zero crossing: Q at 0, I a quarter period later.
bbip sip 0 v = 0.7 + 0.15*u(time-0.25/{fbb})*cos(2*pi*{fbb}*time)
bbin sin 0 v = 0.7 - 0.15*u(time-0.25/{fbb})*cos(2*pi*{fbb}*time)
bbqp sqp 0 v = 0.7 - 0.15*u(time)*sin(2*pi*{fbb}*time)
bbqn sqn 0 v = 0.7 + 0.15*u(time)*sin(2*pi*{fbb}*time)
rbip sip bip 2k
rbin sin bin 2k
rbqp sqp bqp 2k
rbqn sqn bqn 2k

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
xfia vdd 0 bip bin fia_p fia_n nb choir_follower
xfib vdd 0 bip bin fib_p fib_n nb choir_follower
xfic vdd 0 bip bin fic_p fic_n nb choir_follower
xhi 0 fia_p fia_n fib_p fib_n fic_p fic_n gia_p gia_n gib_p gib_n gic_p gic_n
+ lo0 lo45 lo90 lo135 lo180 lo225 lo270 lo315 choir_hrm
xci 0 vgdrv gia_p gia_n gib_p gib_n gic_p gic_n dia_p dia_n dib_p dib_n dic_p dic_n choir_couple

* Q channel, its frame two phases on
xfqa vdd 0 bqp bqn fqa_p fqa_n nb choir_follower
xfqb vdd 0 bqp bqn fqb_p fqb_n nb choir_follower
xfqc vdd 0 bqp bqn fqc_p fqc_n nb choir_follower
xhq 0 fqa_p fqa_n fqb_p fqb_n fqc_p fqc_n gqa_p gqa_n gqb_p gqb_n gqc_p gqc_n
+ lo90 lo135 lo180 lo225 lo270 lo315 lo0 lo45 choir_hrm
xcq 0 vgdrv gqa_p gqa_n gqb_p gqb_n gqc_p gqc_n dqa_p dqa_n dqb_p dqb_n dqc_p dqc_n choir_couple

* driver and its load
xdrv 0 vcas rfp rfn dia_p dia_n dib_p dib_n dic_p dic_n dqa_p dqa_n dqb_p dqb_n dqc_p dqc_n choir_drv_array
xload vdd 0 rfp rfn nb vcas choir_drv_load

* PA driver input and detector coupling
rload rfp rfn 100
cload rfp rfn 1p
cdetp rfp 0 100f
cdetn rfn 0 100f

.option method=gear reltol=1e-4

.control
* operating point with the LO held in its t = 0 state
op
let idd_op_ma = -1000*i(vdd)
let fol_cm_v = (v(fqa_p) + v(fqa_n))/2
let group_cm_v = (v(gqb_p) + v(gqb_n))/2
let gate_cm_v = (v(dqb_p) + v(dqb_n))/2
let vgdrv_v = v(vgdrv)
let rfp_v = v(rfp)
let rfn_v = v(rfn)
let vcas_v = v(vcas)
let nb_v = v(nb)
print idd_op_ma fol_cm_v group_cm_v gate_cm_v vgdrv_v rfp_v rfn_v vcas_v nb_v

* run two common periods, keep the last one on a 32768-point grid
save v(rfp) v(rfn) v(bip) v(bin) v(fib_p) v(fib_n) v(gib_p) v(gib_n) v(dib_p) v(dib_n) i(vdd)
tran 3.0517578125p 200n 100n 5p
rusage time
let vout = v(rfp) - v(rfn)
let vin = v(bip) - v(bin)
let vfol = v(fib_p) - v(fib_n)
let vgrp = v(gib_p) - v(gib_n)
let vgate = v(dib_p) - v(dib_n)
set nfreqs=310
set fourgridsize=32768
fourier 10e6 vout
linearize vout vin vfol vgrp vgate v(rfp) v(rfn) i(vdd)
let npts = length(vout) - 1
let x = vout[0,npts-1]
let xf = vfol[0,npts-1]
let ph = 2*pi*(time[0,npts-1] - time[0])*10e6

* fold the output onto the carrier, the image and the harmonic products
let c61 = mean(x*cos(61*ph))
let s61 = mean(x*sin(61*ph))
let a61 = 2*sqrt(c61^2 + s61^2)
let c59 = mean(x*cos(59*ph))
let s59 = mean(x*sin(59*ph))
let a59 = 2*sqrt(c59^2 + s59^2)
let c179 = mean(x*cos(179*ph))
let s179 = mean(x*sin(179*ph))
let a179 = 2*sqrt(c179^2 + s179^2)
let c301 = mean(x*cos(301*ph))
let s301 = mean(x*sin(301*ph))
let a301 = 2*sqrt(c301^2 + s301^2)
let fund_dbm = 10*log10(a61^2/200/1e-3)
let hrr3_db = 20*log10(a61/a179)
let hrr5_db = 20*log10(a61/a301)
let image_dbc = 20*log10(a59/a61)

* 2fLO sidebands at a follower output against its baseband
let cf1 = mean(xf*cos(ph))
let sf1 = mean(xf*sin(ph))
let cf119 = mean(xf*cos(119*ph))
let sf119 = mean(xf*sin(119*ph))
let cf121 = mean(xf*cos(121*ph))
let sf121 = mean(xf*sin(121*ph))
let follower_2flo_dbc = 10*log10((cf119^2 + sf119^2 + cf121^2 + sf121^2)/(cf1^2 + sf1^2))

* gain of each stage: baseband at the follower's input and output, then the upper sideband at the
* group node, the driver gate and the output
let x = vin[0,npts-1]
let a_in = 2*sqrt(mean(x*cos(ph))^2 + mean(x*sin(ph))^2)
let a_fol = 2*sqrt(cf1^2 + sf1^2)
let x = vgrp[0,npts-1]
let a_grp = 2*sqrt(mean(x*cos(61*ph))^2 + mean(x*sin(61*ph))^2)
let x = vgate[0,npts-1]
let a_gate = 2*sqrt(mean(x*cos(61*ph))^2 + mean(x*sin(61*ph))^2)
let follower_db = 20*log10(a_fol/a_in)
let network_db = 20*log10(a_grp/a_fol)
let couple_db = 20*log10(a_gate/a_grp)
let driver_db = 20*log10(a61/a_gate)

let idd_ma = -1000*mean(i(vdd)[0,npts-1])
let rfp_mean_v = mean(v(rfp)[0,npts-1])
let rfn_mean_v = mean(v(rfn)[0,npts-1])
print fund_dbm hrr3_db hrr5_db image_dbc follower_2flo_dbc idd_ma rfp_mean_v rfn_mean_v
print follower_db network_db couple_db driver_db
.endc
.end
