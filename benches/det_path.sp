Choir code path to rfp/rfn at the band edges, the leak's direction against the detector's axes
.include ../spice/choir_analog.spice

* A shunt of 1e12 ohm at every node keeps the floating nodes of the idle detector and dummies
* from a singular matrix, as in the LRR bench
.option rshunt=1e12
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iiref vref iref 20u
vbip bbip 0 0.7
vbin bbin 0 0.7
vbqp bbqp 0 0.7
vbqn bbqn 0 0.7
rbip bbip bbi_p 500
rbin bbin bbi_n 500
rbqp bbqp bbq_p 500
rbqn bbqn bbq_n 500

* I centre group with all its paths direct: lo315 to lo90 high
vlo0 los0 0 {vdd}
vlo45 los45 0 {vdd}
vlo90 los90 0 {vdd}
vlo135 los135 0 0
vlo180 los180 0 0
vlo225 los225 0 0
vlo270 los270 0 0
vlo315 los315 0 {vdd}
rlo0 los0 lo0 50
rlo45 los45 lo45 50
rlo90 los90 lo90 50
rlo135 los135 lo135 50
rlo180 los180 lo180 50
rlo225 los225 lo225 50
rlo270 los270 lo270 50
rlo315 los315 lo315 50

* Transmit, bandwidth code 0, codes at mid-scale
ven en 0 {vdd}
vbw bw 0 0
vden den 0 0
vselq selq 0 0
vswap swap 0 0
vha hold_a 0 0
vhb hold_b 0 0
vcclk cmp_clk 0 0
vcswap cmp_swap 0 0
vci0 ci0 0 0
vci1 ci1 0 0
vci2 ci2 0 0
vci3 ci3 0 0
vci4 ci4 0 0
vci5 ci5 0 {vdd}
vcq0 cq0 0 0
vcq1 cq1 0 0
vcq2 cq2 0 0
vcq3 cq3 0 0
vcq4 cq4 0 0
vcq5 cq5 0 {vdd}

* PA driver load
rload rfp rfn 100
cload rfp rfn 1p

xdut vdd 0 bbi_p bbi_n bbq_p bbq_n lo0 lo45 lo90 lo135 lo180 lo225 lo270 lo315
+ iref en bw bw bw bw rfp rfn ci0 ci1 ci2 ci3 ci4 ci5 cq0 cq1 cq2 cq3 cq4 cq5
+ den selq swap hold_a hold_b cmp_clk cmp_swap cmp_out choir_analog

* Test currents into the centre group nodes
iacip 0 xdut.gib_p dc 0 ac 0.5
iacin 0 xdut.gib_n dc 0 ac 0.5 180
iacqp 0 xdut.gqb_p dc 0 ac 0
iacqn 0 xdut.gqb_n dc 0 ac 0

.control
op
let supply = v(vdd)
set high = $&supply

* Lag of the path at 432, 600 and 864 MHz (points 0, 7 and 18 of 24 MHz steps) from the centre group node to rfp - rfn, the direction in which a code moves
* the leak. I counts from the lo0 fundamental, Q from the lo90 fundamental, as det_axis does.
setplot const
let lag = vector(6)
ac lin 19 432e6 864e6
let lag[0] = -180 / pi * cph(v(rfp) - v(rfn))[0]
let lag[1] = -180 / pi * cph(v(rfp) - v(rfn))[7]
let lag[2] = -180 / pi * cph(v(rfp) - v(rfn))[18]

* Q centre group with all its paths direct: lo45 to lo180 high
alter vlo135 dc = $high
alter vlo180 dc = $high
alter vlo0 dc = 0
alter vlo315 dc = 0
alter @iacip[acmag] = 0
alter @iacin[acmag] = 0
alter @iacqp[acmag] = 0.5
alter @iacqn[acmag] = 0.5
alter @iacqn[acphase] = 180
ac lin 19 432e6 864e6
let lag[3] = -180 / pi * cph(v(rfp) - v(rfn))[0]
let lag[4] = -180 / pi * cph(v(rfp) - v(rfn))[7]
let lag[5] = -180 / pi * cph(v(rfp) - v(rfn))[18]

setplot const
let path_i_lag_432_deg = lag[0]
let path_i_lag_600_deg = lag[1]
let path_i_lag_864_deg = lag[2]
let path_q_lag_432_deg = lag[3]
let path_q_lag_600_deg = lag[4]
let path_q_lag_864_deg = lag[5]
print path_i_lag_432_deg path_i_lag_600_deg path_i_lag_864_deg
print path_q_lag_432_deg path_q_lag_600_deg path_q_lag_864_deg
rusage time
.endc
.end
