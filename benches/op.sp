Choir operating point and drain headroom
.include ip_bench.spice
.include ip_dut.spice

* Transmit, LO frozen in a legal state, baseband at its common mode
.param lorun=0 amp1=0
ven en 0 {vdd}
vtrim trim 0 0

.control
* Settle past the reset, which puts both trim codes at mid-scale, then read the last point
tran 0.1n 80n

* DC chain
let last = length(time)-1
let dc_biquad_v = (v(xdut.xanalog.bi_p)[last]+v(xdut.xanalog.bi_n)[last])/2
let dc_offset_mv = (v(xdut.xanalog.bi_p)[last]-v(xdut.xanalog.bi_n)[last])*1000
let dc_follower_v = v(xdut.xanalog.fib_p)[last]
let dc_group_v = v(xdut.xanalog.gib_p)[last]
let dc_gate_v = v(xdut.xanalog.dib_p)[last]
let dc_vcas_v = v(xdut.xanalog.vcas)[last]
let dc_rf_v = v(rfp)[last]
print dc_biquad_v
print dc_offset_mv
print dc_follower_v
print dc_group_v
print dc_gate_v
print dc_vcas_v
print dc_rf_v

* Every transistor's drain headroom at the last point
set altshow
show n : ids vds vdss vsat vgt
rusage time
.endc
.end
