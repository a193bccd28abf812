Choir start-up with the common-mode loops started at opposite rails
.include ip_bench.spice
.include ip_dut.spice

* Enable at 10 ns, baseband at its common mode, LO frozen
.param lorun=0 amp1=0 ten=10n
ven en 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
vtrim trim 0 0

* I biquad: node-1 loop at vdd, node-2 loop at 0 V; Q biquad the other way round
.ic v(xdut.xanalog.cmi1)={vdd} v(xdut.xanalog.cmi2)=0 v(xdut.xanalog.cmq1)=0 v(xdut.xanalog.cmq2)={vdd}
.option reltol=1e-3

.control
save xdut.xanalog.nb xdut.xanalog.vgdrv xdut.xanalog.vcas
+ xdut.xanalog.cmi1 xdut.xanalog.cmi2 xdut.xanalog.cmq1 xdut.xanalog.cmq2
+ xdut.xanalog.bi_p xdut.xanalog.bi_n xdut.xanalog.bq_p xdut.xanalog.bq_n
+ xdut.xanalog.n1i_p xdut.xanalog.n1i_n xdut.xanalog.fia_p xdut.xanalog.fqc_n
+ xdut.xanalog.dia_p xdut.xanalog.dqb_n rfp rfn
tran 1n 2.5u 0 1n

* Bias and common-mode nodes for the settling script
let bi_cm = (v(xdut.xanalog.bi_p)+v(xdut.xanalog.bi_n))/2
let bq_cm = (v(xdut.xanalog.bq_p)+v(xdut.xanalog.bq_n))/2
let n1i_cm = (v(xdut.xanalog.n1i_p)+v(xdut.xanalog.n1i_n))/2
wrdata startup.txt v(xdut.xanalog.nb) v(xdut.xanalog.vgdrv) v(xdut.xanalog.vcas)
+ v(xdut.xanalog.cmi1) v(xdut.xanalog.cmi2) v(xdut.xanalog.cmq1) v(xdut.xanalog.cmq2)
+ bi_cm bq_cm n1i_cm v(xdut.xanalog.fia_p) v(xdut.xanalog.fqc_n)
+ v(xdut.xanalog.dia_p) v(xdut.xanalog.dqb_n) v(rfp) v(rfn)

let sim_ns = time[length(time)-1]*1e9
print sim_ns
rusage time
.endc
.end
