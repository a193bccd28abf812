* Choir bench sources and load

.param flo=600e6 tlo={1/flo} tedge=37.5p lorun=1 lofreeze={1-lorun}
.param bbcm=0.7 f1=10e6 amp1=0.15 f2=12.5e6 amp2=0 qsign=-1
.param bw=0 tclk=25n trst=12n
.param loadon=0 tload=20n code_i=0 code_q=0

* Supply and reference current
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iiref vref iref 20u

* Eight LO phases, 30 ps 10-90 % edges, 50 ohm each
* Phases 180 to 315 start high, so the LO is in its steady state from the first instant.
* lorun 0 freezes the LO in that legal state, and delays its edges by a second: a pulse source
* with equal levels still sets a breakpoint at every edge, and those set the start-up run's step.
vlo0 los0 0 pulse(0 {vdd*lorun} {lofreeze} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo45 los45 0 pulse(0 {vdd*lorun} {tlo/8+lofreeze} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo90 los90 0 pulse(0 {vdd*lorun} {2*tlo/8+lofreeze} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo135 los135 0 pulse(0 {vdd*lorun} {3*tlo/8+lofreeze} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo180 los180 0 pulse({vdd} {vdd*(1-lorun)} {lofreeze} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo225 los225 0 pulse({vdd} {vdd*(1-lorun)} {tlo/8+lofreeze} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo270 los270 0 pulse({vdd} {vdd*(1-lorun)} {2*tlo/8+lofreeze} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo315 los315 0 pulse({vdd} {vdd*(1-lorun)} {3*tlo/8+lofreeze} {tedge} {tedge} {tlo/2-tedge} {tlo})
rlo0 los0 lo0 50
rlo45 los45 lo45 50
rlo90 los90 lo90 50
rlo135 los135 lo135 50
rlo180 los180 lo180 50
rlo225 los225 lo225 50
rlo270 los270 lo270 50
rlo315 los315 lo315 50

* Baseband DACs behind 500 ohm: I = cos, Q = -sin (qsign -1), two tones
* Each side starts at its common mode and joins its tone at a zero crossing (Q at 0, I a quarter
* period later), so the operating point holds no baseband offset that the coupling capacitors keep.
vbi1p bbi1p 0 sin({bbcm} {-amp1} {f1} {0.25/f1} 0 0)
vbi2p bbisp bbi1p sin(0 {-amp2} {f2} {0.25/f2} 0 0)
vbi1n bbi1n 0 sin({bbcm} {amp1} {f1} {0.25/f1} 0 0)
vbi2n bbisn bbi1n sin(0 {amp2} {f2} {0.25/f2} 0 0)
vbq1p bbq1p 0 sin({bbcm} {qsign*amp1} {f1} 0 0 0)
vbq2p bbqsp bbq1p sin(0 {qsign*amp2} {f2} 0 0 0)
vbq1n bbq1n 0 sin({bbcm} {-qsign*amp1} {f1} 0 0 0)
vbq2n bbqsn bbq1n sin(0 {-qsign*amp2} {f2} 0 0 0)
rbip bbisp bbi_p 500
rbin bbisn bbi_n 500
rbqp bbqsp bbq_p 500
rbqn bbqsn bbq_n 500

* Logic inputs: 40 MHz clock, reset held across the first clock edge (5 ns), bandwidth code
vclk clks 0 pulse(0 {vdd} 5n 100p 100p {tclk/2-100p} {tclk})
rclk clks clk 50
vrst rst_n 0 pwl(0 0 {trst} 0 {trst+100p} {vdd})
vbw0 bw0 0 {vdd*(bw-2*floor(bw/2))}
vbw1 bw1 0 {vdd*(floor(bw/2)-2*floor(bw/4))}
vbw2 bw2 0 {vdd*(floor(bw/4)-2*floor(bw/8))}
vbw3 bw3 0 {vdd*floor(bw/8)}

* Stored codes, copied into the code registers by a load pulse where a bench sets loadon
vload load 0 pwl(0 0 {tload} 0 {tload+100p} {vdd*loadon})
vci0 ci_in0 0 {vdd*(code_i-2*floor(code_i/2))}
vci1 ci_in1 0 {vdd*(floor(code_i/2)-2*floor(code_i/4))}
vci2 ci_in2 0 {vdd*(floor(code_i/4)-2*floor(code_i/8))}
vci3 ci_in3 0 {vdd*(floor(code_i/8)-2*floor(code_i/16))}
vci4 ci_in4 0 {vdd*(floor(code_i/16)-2*floor(code_i/32))}
vci5 ci_in5 0 {vdd*floor(code_i/32)}
vcq0 cq_in0 0 {vdd*(code_q-2*floor(code_q/2))}
vcq1 cq_in1 0 {vdd*(floor(code_q/2)-2*floor(code_q/4))}
vcq2 cq_in2 0 {vdd*(floor(code_q/4)-2*floor(code_q/8))}
vcq3 cq_in3 0 {vdd*(floor(code_q/8)-2*floor(code_q/16))}
vcq4 cq_in4 0 {vdd*(floor(code_q/16)-2*floor(code_q/32))}
vcq5 cq_in5 0 {vdd*floor(code_q/32)}

* PA driver load: 100 ohm differential in parallel with 1 pF
rload rfp rfn 100
cload rfp rfn 1p
