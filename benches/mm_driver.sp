Choir driver groups: transconductance and current, for mismatch
vdd vdd 0 {vdd}
vddload vddload 0 {vdd}
iref vdd iref 20u
ven en 0 {vdd}
vden den 0 0

* Bias, load and array as in the IP; the gates take the replica's voltage from sources
xbias vdd 0 iref en den nb nbdet vgdrv choir_bias
xload vddload 0 rfp rfn nb vcas choir_drv_load
xarray 0 vcas rfp rfn ia_p ia_n ib_p ib_n ic_p ic_n qa_p qa_n qb_p qb_n qc_p qc_n choir_drv_array
rload rfp rfn 100
vgia_p ia_p 0 0
vgia_n ia_n 0 0
vgib_p ib_p 0 0
vgib_n ib_n 0 0
vgic_p ic_p 0 0
vgic_n ic_n 0 0
vgqa_p qa_p 0 0
vgqa_n qa_n 0 0
vgqb_p qb_p 0 0
vgqb_n qb_n 0 0
vgqc_p qc_p 0 0
vgqc_n qc_n 0 0

.option noopiter
.control
* Read the replica's gate voltage with the gates at 0 V, then bias every gate there
op
let gate = v(vgdrv)
let gate_plus = gate + 0.005
let gate_minus = gate - 0.005
set bias = $&gate
set plus = $&gate_plus
set minus = $&gate_minus
foreach group ia ib ic qa qb qc
  alter vg{$group}_p dc = $bias
  alter vg{$group}_n dc = $bias
end
op
let total = -i(vddload)
set total_ma = $&total

* Each group alone: its current by switching it off, its gm by a 10 mV differential step
setplot const
let current = vector(6) * 0
let gm = vector(6) * 0
let units = vector(6) * 0
let units[0] = 5
let units[1] = 7
let units[2] = 5
let units[3] = 5
let units[4] = 7
let units[5] = 5
let index = 0
foreach group ia ib ic qa qb qc
  alter vg{$group}_p dc = 0
  alter vg{$group}_n dc = 0
  op
  let current[index] = $total_ma + i(vddload)
  alter vg{$group}_p dc = $plus
  alter vg{$group}_n dc = $minus
  op
  let gm[index] = v(rfp) - v(rfn)
  alter vg{$group}_p dc = $minus
  alter vg{$group}_n dc = $plus
  op
  let gm[index] = (gm[index] - (v(rfp) - v(rfn))) / 0.02
  alter vg{$group}_p dc = $bias
  alter vg{$group}_n dc = $bias
  let index = index + 1
end

* Ratio errors against each channel's own mean a unit
let gm_unit = gm / units
let current_unit = current / units
let gm_error = vector(6) * 0
let current_error = vector(6) * 0
foreach index 0 1 2 3 4 5
  if $index < 3
    let gm_mean = mean(gm_unit[0,2])
    let current_mean = mean(current_unit[0,2])
  else
    let gm_mean = mean(gm_unit[3,5])
    let current_mean = mean(current_unit[3,5])
  end
  let gm_error[$index] = 100 * (gm_unit[$index] / gm_mean - 1)
  let current_error[$index] = 100 * (current_unit[$index] / current_mean - 1)
end

let drv_total_ma = 1000 * $total_ma
let drv_unit_ua = 1e6 * mean(current_unit)
let drv_gain_per_unit = mean(gm_unit)
let drv_gm_error_worst_pct = vecmax(abs(gm_error))
let drv_current_error_worst_pct = vecmax(abs(current_error))
print drv_total_ma drv_unit_ua drv_gain_per_unit drv_gm_error_worst_pct drv_current_error_worst_pct
print gm_unit current_unit gm_error current_error
rusage time
.endc
.end
