Choir network path conductance with its switch on, for mismatch
vdd vdd 0 {vdd}

* Inputs 10 mV either side of the network level, group nodes held at it, group nodes held at the level
.param netcm=0.35
vcm cm 0 {netcm}
vinp inp 0 {netcm+0.01}
vinn inn 0 {netcm-0.01}

* LO pins, all low until the sweep raises one
vl0 l0 0 0
vl1 l1 0 0
vl2 l2 0 0
vl3 l3 0 0
vl4 l4 0 0
vl5 l5 0 0
vl6 l6 0 0
vl7 l7 0 0

* I and Q networks, each group node into the level through its own probe
xhrm_i 0 inp inn inp inn inp inn ia_p ia_n ib_p ib_n ic_p ic_n l0 l1 l2 l3 l4 l5 l6 l7 choir_hrm
xhrm_q 0 inp inn inp inn inp inn qa_p qa_n qb_p qb_n qc_p qc_n l0 l1 l2 l3 l4 l5 l6 l7 choir_hrm
vpia ia_p cm 0
vnia ia_n cm 0
vpib ib_p cm 0
vnib ib_n cm 0
vpic ic_p cm 0
vnic ic_n cm 0
vpqa qa_p cm 0
vnqa qa_n cm 0
vpqb qb_p cm 0
vnqb qb_n cm 0
vpqc qc_p cm 0
vnqc qc_n cm 0

.control
op
let supply = v(vdd)
set high = $&supply

* Raise one phase at a time; each group node then takes exactly one path
* Path k of group g sits on phase (k + 6 + g) mod 8 to its own side and four phases on to the other.
* The results live in the constant plot, which every operating point's plot can see.
setplot const
let rel = vector(72) * 0
let owner = vector(72) * 0
let count = 0
foreach phase 0 1 2 3 4 5 6 7
  alter vl$phase dc = $high
  op
  let group = 0
  foreach node ia ib ic qa qb qc
    let path = ($phase + 2 - group % 3 + 8) % 4
    if path < 2.5
      let weight = 2 + (path eq 1)
      let rel[count] = abs(i(vp$node)) / (0.01 * weight)
      let rel[count + 1] = abs(i(vn$node)) / (0.01 * weight)
      let owner[count] = group
      let owner[count + 1] = group
      let count = count + 2
    end
    let group = group + 1
  end
  alter vl$phase dc = 0
end

* Error of each path against its group's mean conductance a unit
let error = vector(72) * 0
let group = 0
while group < 6
  let members = vector(12) * 0
  let index = 0
  let member = 0
  while index < 72
    if owner[index] eq group
      let members[member] = rel[index]
      let member = member + 1
    end
    let index = index + 1
  end
  let unit = mean(members)
  let index = 0
  while index < 72
    if owner[index] eq group
      let error[index] = 100 * (rel[index] / unit - 1)
    end
    let index = index + 1
  end
  let group = group + 1
end

let paths_measured = count
let path_error_rms_pct = sqrt(mean(error^2))
let path_error_worst_pct = vecmax(abs(error))
let unit_conductance_us = 1e6 * mean(rel)
print paths_measured unit_conductance_us path_error_rms_pct path_error_worst_pct
rusage time
.endc
.end
