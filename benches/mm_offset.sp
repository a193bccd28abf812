Choir baseband offset at the networks with the trim codes at mid-scale, for mismatch
vdd vdd 0 {vdd}
iref0 vdd nb 10u
xmb nb nb 0 0 sg13_lv_nmos w=4u l=1u ng=1

* DACs at the common mode behind 500 ohm a side
vcm cm 0 0.7
ripn cm ip 500
rinn cm in 500
rqpn cm qp 500
rqnn cm qn 500

* Codes at 32: the MSB high
vhigh high 0 {vdd}
vlow low 0 0

* Each channel: biquad at code 0, trim DAC into node 1, three followers into the network's load
.subckt channel vdd inp inn nb high low fa_p fa_n fb_p fb_n fc_p fc_n
xdac vdd 0 low low low low low high n1p n1n nb 0 choir_trimdac
xbq vdd 0 inp inn outp outn n1p n1n low low low low nb cm1 cm1 cm2 cm2 choir_biquad
xfa vdd 0 outp outn fa_p fa_n nb choir_follower
xfb vdd 0 outp outn fb_p fb_n nb choir_follower
xfc vdd 0 outp outn fc_p fc_n nb choir_follower
.ends
xi vdd ip in nb high low ia_p ia_n ib_p ib_n ic_p ic_n channel
xq vdd qp qn nb high low qa_p qa_n qb_p qb_n qc_p qc_n channel

.option noopiter
.control
op
let offset_i_mv = 1000 * (v(ib_p) - v(ib_n))
let offset_q_mv = 1000 * (v(qb_p) - v(qb_n))
let leak_mv = sqrt(offset_i_mv^2 + offset_q_mv^2)
let offset_worst_mv = max(abs(offset_i_mv), abs(offset_q_mv))
print offset_i_mv offset_q_mv leak_mv offset_worst_mv
rusage time
.endc
.end
