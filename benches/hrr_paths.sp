Choir network paths, driver groups and RF-path response for the harmonic model
* A shunt of 1 Tohm at every node keeps the operating point solvable where a cut path leaves an
* island between switches that are off
.option rshunt=1e12

vdd vdd 0 {vdd}
ven en 0 {vdd}
vden den 0 0

* Network paths: inputs 10 mV either side of the network level, group nodes held at it
.param netcm=0.35
vcm cm 0 {netcm}
vinp inp 0 {netcm+0.01}
vinn inn 0 {netcm-0.01}
vl0 l0 0 0
vl1 l1 0 0
vl2 l2 0 0
vl3 l3 0 0
vl4 l4 0 0
vl5 l5 0 0
vl6 l6 0 0
vl7 l7 0 0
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

* Driver groups: bias, load and array as in the IP, gates from sources at the replica's voltage
vddload vddload 0 {vdd}
iref_d vdd iref_d 20u
xbias_d vdd 0 iref_d en den nb_d nbdet_d vgdrv_d choir_bias
xload_d vddload 0 drfp drfn nb_d dvcas choir_drv_load
xarray_d 0 dvcas drfp drfn gdia_p gdia_n gdib_p gdib_n gdic_p gdic_n gdqa_p gdqa_n gdqb_p gdqb_n gdqc_p gdqc_n choir_drv_array
rload_d drfp drfn 100
vgia_p gdia_p 0 0
vgia_n gdia_n 0 0
vgib_p gdib_p 0 0
vgib_n gdib_n 0 0
vgic_p gdic_p 0 0
vgic_n gdic_n 0 0
vgqa_p gdqa_p 0 0
vgqa_n gdqa_n 0 0
vgqb_p gdqb_p 0 0
vgqb_n gdqb_n 0 0
vgqc_p gdqc_p 0 0
vgqc_n gdqc_n 0 0

* RF path from the follower gates to the PA driver input, LO held in a legal static state.
* The biquad's capacitors hold the follower gates at RF, so the bench drives them from sources.
iref_r vdd iref_r 20u
xbias_r vdd 0 iref_r en den nb_r nbdet_r vgdrv_r choir_bias
vbip rbip 0 dc 0.7 ac 0.5
vbin rbin 0 dc 0.7 ac -0.5
vbqp rbqp 0 dc 0.7 ac 0.5
vbqn rbqn 0 dc 0.7 ac -0.5
vlo0 slo0 0 0
vlo45 slo45 0 0
vlo90 slo90 0 0
vlo135 slo135 0 0
vlo180 slo180 0 {vdd}
vlo225 slo225 0 {vdd}
vlo270 slo270 0 {vdd}
vlo315 slo315 0 {vdd}
rlo0 slo0 lo0 50
rlo45 slo45 lo45 50
rlo90 slo90 lo90 50
rlo135 slo135 lo135 50
rlo180 slo180 lo180 50
rlo225 slo225 lo225 50
rlo270 slo270 lo270 50
rlo315 slo315 lo315 50

* Followers, networks and their input currents, coupling, driver and load
xfia vdd 0 rbip rbin fia_p fia_n nb_r choir_follower
xfib vdd 0 rbip rbin fib_p fib_n nb_r choir_follower
xfic vdd 0 rbip rbin fic_p fic_n nb_r choir_follower
xfqa vdd 0 rbqp rbqn fqa_p fqa_n nb_r choir_follower
xfqb vdd 0 rbqp rbqn fqb_p fqb_n nb_r choir_follower
xfqc vdd 0 rbqp rbqn fqc_p fqc_n nb_r choir_follower
xhi 0 nia_p nia_n nib_p nib_n nic_p nic_n gia_p gia_n gib_p gib_n gic_p gic_n
+ lo0 lo45 lo90 lo135 lo180 lo225 lo270 lo315 choir_hrm
xhq 0 nqa_p nqa_n nqb_p nqb_n nqc_p nqc_n gqa_p gqa_n gqb_p gqb_n gqc_p gqc_n
+ lo90 lo135 lo180 lo225 lo270 lo315 lo0 lo45 choir_hrm
vsia_p fia_p nia_p 0
vsia_n fia_n nia_n 0
vsib_p fib_p nib_p 0
vsib_n fib_n nib_n 0
vsic_p fic_p nic_p 0
vsic_n fic_n nic_n 0
vsqa_p fqa_p nqa_p 0
vsqa_n fqa_n nqa_n 0
vsqb_p fqb_p nqb_p 0
vsqb_n fqb_n nqb_n 0
vsqc_p fqc_p nqc_p 0
vsqc_n fqc_n nqc_n 0
xci 0 vgdrv_r gia_p gia_n gib_p gib_n gic_p gic_n dia_p dia_n dib_p dib_n dic_p dic_n choir_couple
xcq 0 vgdrv_r gqa_p gqa_n gqb_p gqb_n gqc_p gqc_n dqa_p dqa_n dqb_p dqb_n dqc_p dqc_n choir_couple
xdrv 0 vcas_r rfp rfn dia_p dia_n dib_p dib_n dic_p dic_n dqa_p dqa_n dqb_p dqb_n dqc_p dqc_n choir_drv_array
xload_r vdd 0 rfp rfn nb_r vcas_r choir_drv_load
rload rfp rfn 100
cload rfp rfn 1p
cdetp rfp 0 100f
cdetn rfn 0 100f

* Two followers alone, unloaded: the open-circuit gain, and the output impedance under a current
vtp tp 0 dc 0.7 ac 0.5
vtn tn 0 dc 0.7 ac -0.5
xft vdd 0 tp tn ftp ftn nb_r choir_follower
vzc zc 0 0.7
xfz vdd 0 zc zc fzp fzn nb_r choir_follower
iz fzp fzn dc 0 ac 1

.control
* One table a sweep, neither broken into pages nor split into blocks of columns
set width=2000
set nobreak
op
let supply = v(vdd)
set high = $&supply

* Raise one phase at a time; each group node then takes exactly one path.
* Path k of group g sits on phase (k + 6 + g) mod 8 to its own side and four phases on to the other.
setplot const
let count = 0
let group = 0
let path = 0
let weight = 0
let gp = 0
let gn = 0
let gain = 0
let current = 0
foreach phase 0 1 2 3 4 5 6 7
  alter vl$phase dc = $high
  op
  let group = 0
  foreach node ia ib ic qa qb qc
    let path = ($phase + 2 - group % 3 + 8) % 4
    if path < 2.5
      let weight = 2 + (path eq 1)
      let gp = abs(i(vp$node)) / (0.01 * weight)
      let gn = abs(i(vn$node)) / (0.01 * weight)
      echo hrr_path $node $&path $phase $&gp $&gn
      let count = count + 2
    end
    let group = group + 1
  end
  alter vl$phase dc = 0
end
let paths_measured = count
print paths_measured

* Driver: every gate at the replica's voltage, then each group alone by a 10 mV differential step
op
let gate = v(vgdrv_d)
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
foreach group ia ib ic qa qb qc
  alter vg{$group}_p dc = 0
  alter vg{$group}_n dc = 0
  op
  let current = $total_ma + i(vddload)
  alter vg{$group}_p dc = $plus
  alter vg{$group}_n dc = $minus
  op
  let gain = v(drfp) - v(drfn)
  alter vg{$group}_p dc = $minus
  alter vg{$group}_n dc = $plus
  op
  let gain = (gain - (v(drfp) - v(drfn))) / 0.02
  echo hrr_driver $group $&gain $&current
  alter vg{$group}_p dc = $bias
  alter vg{$group}_n dc = $bias
end
let drv_total_ma = 1000 * $total_ma
print drv_total_ma

* RF path response from 1 MHz to 10 GHz at every group's follower output, network input current and
* gate, at the output and at the lone followers, in two LO states
* a quarter period apart: in one of them each group has all its paths on one side.
foreach state 0 1
  if $state eq 1
    alter vlo0 dc = $high
    alter vlo45 dc = $high
    alter vlo180 dc = 0
    alter vlo225 dc = 0
  end
  ac dec 20 1meg 10g
  let f = real(frequency)
  let points = length(f)
  let ria = real(v(dia_p) - v(dia_n))
  let iia = imag(v(dia_p) - v(dia_n))
  let rib = real(v(dib_p) - v(dib_n))
  let iib = imag(v(dib_p) - v(dib_n))
  let ric = real(v(dic_p) - v(dic_n))
  let iic = imag(v(dic_p) - v(dic_n))
  let rqa = real(v(dqa_p) - v(dqa_n))
  let iqa = imag(v(dqa_p) - v(dqa_n))
  let rqb = real(v(dqb_p) - v(dqb_n))
  let iqb = imag(v(dqb_p) - v(dqb_n))
  let rqc = real(v(dqc_p) - v(dqc_n))
  let iqc = imag(v(dqc_p) - v(dqc_n))
  let rfia = real(v(fia_p) - v(fia_n))
  let ifia = imag(v(fia_p) - v(fia_n))
  let rfib = real(v(fib_p) - v(fib_n))
  let ifib = imag(v(fib_p) - v(fib_n))
  let rfic = real(v(fic_p) - v(fic_n))
  let ific = imag(v(fic_p) - v(fic_n))
  let rfqa = real(v(fqa_p) - v(fqa_n))
  let ifqa = imag(v(fqa_p) - v(fqa_n))
  let rfqb = real(v(fqb_p) - v(fqb_n))
  let ifqb = imag(v(fqb_p) - v(fqb_n))
  let rfqc = real(v(fqc_p) - v(fqc_n))
  let ifqc = imag(v(fqc_p) - v(fqc_n))
  let rout = real(v(rfp) - v(rfn))
  let iout = imag(v(rfp) - v(rfn))
  let rsia = real(i(vsia_p) - i(vsia_n)) / 2
  let isia = imag(i(vsia_p) - i(vsia_n)) / 2
  let rsib = real(i(vsib_p) - i(vsib_n)) / 2
  let isib = imag(i(vsib_p) - i(vsib_n)) / 2
  let rsic = real(i(vsic_p) - i(vsic_n)) / 2
  let isic = imag(i(vsic_p) - i(vsic_n)) / 2
  let rsqa = real(i(vsqa_p) - i(vsqa_n)) / 2
  let isqa = imag(i(vsqa_p) - i(vsqa_n)) / 2
  let rsqb = real(i(vsqb_p) - i(vsqb_n)) / 2
  let isqb = imag(i(vsqb_p) - i(vsqb_n)) / 2
  let rsqc = real(i(vsqc_p) - i(vsqc_n)) / 2
  let isqc = imag(i(vsqc_p) - i(vsqc_n)) / 2
  let rgain = real(v(ftp) - v(ftn))
  let igain = imag(v(ftp) - v(ftn))
  let rzout = -real(v(fzp) - v(fzn))
  let izout = -imag(v(fzp) - v(fzn))
  echo hrr_ac_state $state
  print f ria iia rib iib ric iic rqa iqa rqb iqb rqc iqc rout iout rfia ifia rfib ifib rfic ific rfqa ifqa rfqb ifqb rfqc ifqc rsia isia rsib isib rsic isic rsqa isqa rsqb isqb rsqc isqc rgain igain rzout izout
end
let ac_points = points
print ac_points
rusage time
.endc
.end
