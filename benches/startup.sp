Choir start-up from the enable edge, LO held in a legal state
.include ip_bench.spice
.include ../spice/choir.spice

* Enable at 10 ns, baseband at its common mode, LO frozen
.param lorun=0 amp1=0 ten=10n
ven en 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
vtrim trim 0 0

* Common-mode loop outputs preset: node-1 loops to rail1, node-2 loops to rail2 (share of vdd)
.param rail1=0 rail2=0
.ic v(xdut.xanalog.cmi1)={vdd*rail1} v(xdut.xanalog.cmq1)={vdd*rail1}
.ic v(xdut.xanalog.cmi2)={vdd*rail2} v(xdut.xanalog.cmq2)={vdd*rail2}
.option method=gear reltol=1e-4

.control
save xdut.xanalog.nb xdut.xanalog.vgdrv xdut.xanalog.vcas
+ xdut.xanalog.cmi1 xdut.xanalog.cmi2 xdut.xanalog.cmq1 xdut.xanalog.cmq2
+ xdut.xanalog.bi_p xdut.xanalog.bi_n xdut.xanalog.bq_p xdut.xanalog.bq_n
+ xdut.xanalog.n1i_p xdut.xanalog.n1i_n xdut.xanalog.fia_p xdut.xanalog.fqc_n
+ xdut.xanalog.dia_p xdut.xanalog.dqb_n rfp rfn

* Run from zero, then from opposite rails both ways
let runs = 0
foreach start zero rails12 rails21
  if $start eq rails12
    alterparam rail1 = 1
    alterparam rail2 = 0
    reset
  end
  if $start eq rails21
    alterparam rail1 = 0
    alterparam rail2 = 1
    reset
  end
  tran 1n 4u 0 1n
  let bi_cm = (v(xdut.xanalog.bi_p)+v(xdut.xanalog.bi_n))/2
  let bq_cm = (v(xdut.xanalog.bq_p)+v(xdut.xanalog.bq_n))/2
  let n1i_cm = (v(xdut.xanalog.n1i_p)+v(xdut.xanalog.n1i_n))/2
  wrdata startup_$start.txt v(xdut.xanalog.nb) v(xdut.xanalog.vgdrv) v(xdut.xanalog.vcas)
  + v(xdut.xanalog.cmi1) v(xdut.xanalog.cmi2) v(xdut.xanalog.cmq1) v(xdut.xanalog.cmq2)
  + bi_cm bq_cm n1i_cm v(xdut.xanalog.fia_p) v(xdut.xanalog.fqc_n)
  + v(xdut.xanalog.dia_p) v(xdut.xanalog.dqb_n) v(rfp) v(rfn)
  let runs = runs + 1
end

let sim_ns = 12000
print sim_ns
rusage time
.endc
.end
