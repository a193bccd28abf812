Choir trim path at the whole IP's operating point, for the LRR model
.include ROOT/spice/choir_analog.spice

* Supply, reference, baseband at its common mode behind 500 ohm
* A shunt of 1e12 ohm at every node keeps the floating nodes of the idle detector and dummies
* from a singular matrix; it moved no network offset by 1 uV and saved a quarter of the run
.option rshunt=1e12
* Every operating point of this circuit from scratch failed its first Newton run and went on to
* gmin stepping; going straight to it takes a fifth off each, with the same solution
.option noopiter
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

* Every operating point of the run is one value of the index source, which the B sources below
* decode into the LO state, the code of both DACs and den:
*
*  index  LO state  code  den     index  LO state  code  den
*    0       B       32    1        4       C        0    0
*    1       B       32    0        5       C       63    0
*    2       B       63    0        6    I centre    32    0
*    3       B        0    0        7    Q centre    32    0
*
* Each bit's share of the full-scale step is its current source's share of the bits' current, read
* at index 1, since every bit drives the same node; that takes five operating points off the run.
*
* With the LO running, every group spends half of each period unloaded (all its paths on one side)
* and half with one outer path crossed against the other five units. States B (lo180 to lo315
* high) and C (lo0, lo45, lo270, lo315 high) each load two groups of a channel and leave the third
* open, the other way round, so their mean loads every group as the running LO does. In the
* centre states one channel's centre group has all its paths direct (I: lo315 to lo90 high, Q:
* lo45 to lo180 high).
vindex index 0 0
bcode code 0 v = pwl(v(index), 0,32, 1,32, 2,63, 3,0, 4,0, 5,63, 6,32, 7,32)
bc0 c0 0 v = {vdd} * (floor(v(code) + 0.01) - 2 * floor((v(code) + 0.01) / 2))
bc1 c1 0 v = {vdd} * (floor((v(code) + 0.01) / 2) - 2 * floor((v(code) + 0.01) / 4))
bc2 c2 0 v = {vdd} * (floor((v(code) + 0.01) / 4) - 2 * floor((v(code) + 0.01) / 8))
bc3 c3 0 v = {vdd} * (floor((v(code) + 0.01) / 8) - 2 * floor((v(code) + 0.01) / 16))
bc4 c4 0 v = {vdd} * (floor((v(code) + 0.01) / 16) - 2 * floor((v(code) + 0.01) / 32))
bc5 c5 0 v = {vdd} * (floor((v(code) + 0.01) / 32) - 2 * floor((v(code) + 0.01) / 64))
bden den 0 v = v(index) < 0.5 ? {vdd} : 0

* LO through 50 ohm
blo0 los0 0 v = v(index) > 3.5 && v(index) < 6.5 ? {vdd} : 0
blo45 los45 0 v = v(index) > 3.5 ? {vdd} : 0
blo90 los90 0 v = v(index) > 5.5 ? {vdd} : 0
blo135 los135 0 v = v(index) > 6.5 ? {vdd} : 0
blo180 los180 0 v = v(index) < 3.5 || v(index) > 6.5 ? {vdd} : 0
blo225 los225 0 v = v(index) < 3.5 ? {vdd} : 0
blo270 los270 0 v = v(index) < 5.5 ? {vdd} : 0
blo315 los315 0 v = v(index) < 6.5 ? {vdd} : 0
rlo0 los0 lo0 50
rlo45 los45 lo45 50
rlo90 los90 lo90 50
rlo135 los135 lo135 50
rlo180 los180 lo180 50
rlo225 los225 lo225 50
rlo270 los270 lo270 50
rlo315 los315 lo315 50

* Transmit, bandwidth code 0, the logic's other outputs low
ven en 0 {vdd}
vbw bw 0 0
vselq selq 0 0
vswap swap 0 0
vha hold_a 0 0
vhb hold_b 0 0
vcclk cmp_clk 0 0
vcswap cmp_swap 0 0

* PA driver load
rload rfp rfn 100
cload rfp rfn 1p

xdut vdd 0 bbi_p bbi_n bbq_p bbq_n lo0 lo45 lo90 lo135 lo180 lo225 lo270 lo315
+ iref en bw bw bw bw rfp rfn c0 c1 c2 c3 c4 c5 c0 c1 c2 c3 c4 c5
+ den selq swap hold_a hold_b cmp_clk cmp_swap cmp_out choir_analog

* Test currents into the centre group nodes, for the path to rfp/rfn at fLO
iacip 0 xdut.gib_p dc 0 ac 0
iacin 0 xdut.gib_n dc 0 ac 0
iacqp 0 xdut.gqb_p dc 0 ac 0
iacqn 0 xdut.gqb_n dc 0 ac 0

.control
* Figures live in the constant plot, which every analysis can reach
setplot const
let net = vector(36) * 0
let path = vector(10) * 0
let gain = vector(3) * 0

* Network offsets of each group in mV at indices 0 to 5, the detector's level in trim mode, and
* the current of each bit of both DACs in uA
let current = vector(12) * 0
foreach index 0 1 2 3 4 5
  alter vindex dc = $index
  op
  let net[6 * $index] = 1000 * (v(xdut.fia_p) - v(xdut.fia_n))
  let net[6 * $index + 1] = 1000 * (v(xdut.fib_p) - v(xdut.fib_n))
  let net[6 * $index + 2] = 1000 * (v(xdut.fic_p) - v(xdut.fic_n))
  let net[6 * $index + 3] = 1000 * (v(xdut.fqa_p) - v(xdut.fqa_n))
  let net[6 * $index + 4] = 1000 * (v(xdut.fqb_p) - v(xdut.fqb_n))
  let net[6 * $index + 5] = 1000 * (v(xdut.fqc_p) - v(xdut.fqc_n))
  if $index = 0
    let gain[2] = (v(xdut.det_a) + v(xdut.det_b)) / 2
  end
  if $index = 1
    * bits 0 to 5 are XM3, XM4, XM6, XM10, XM18 and XM34 of choir_trimdac
    let current[0] = 1e6 * abs(@n.xdut.xdac_i.xm3.nsg13_lv_pmos[ids])
    let current[1] = 1e6 * abs(@n.xdut.xdac_i.xm4.nsg13_lv_pmos[ids])
    let current[2] = 1e6 * abs(@n.xdut.xdac_i.xm6.nsg13_lv_pmos[ids])
    let current[3] = 1e6 * abs(@n.xdut.xdac_i.xm10.nsg13_lv_pmos[ids])
    let current[4] = 1e6 * abs(@n.xdut.xdac_i.xm18.nsg13_lv_pmos[ids])
    let current[5] = 1e6 * abs(@n.xdut.xdac_i.xm34.nsg13_lv_pmos[ids])
    let current[6] = 1e6 * abs(@n.xdut.xdac_q.xm3.nsg13_lv_pmos[ids])
    let current[7] = 1e6 * abs(@n.xdut.xdac_q.xm4.nsg13_lv_pmos[ids])
    let current[8] = 1e6 * abs(@n.xdut.xdac_q.xm6.nsg13_lv_pmos[ids])
    let current[9] = 1e6 * abs(@n.xdut.xdac_q.xm10.nsg13_lv_pmos[ids])
    let current[10] = 1e6 * abs(@n.xdut.xdac_q.xm18.nsg13_lv_pmos[ids])
    let current[11] = 1e6 * abs(@n.xdut.xdac_q.xm34.nsg13_lv_pmos[ids])
  end
end

* Per channel: the path from the centre group node to rfp - rfn at fLO per ampere, the node's
* source resistance at 1 MHz, where the coupling capacitors are open, and the baseband gain to
* the centre network at fBB for the full-scale carrier. With crossed paths in a group the follower
* pair is shorted through the network and reads 1.5 dB less baseband gain.
alter vindex dc = 6
alter @iacip[acmag] = 0.5
alter @iacin[acmag] = 0.5
alter @iacin[acphase] = 180
ac lin 3 1e6 600e6
let output = v(rfp) - v(rfn)
let node = v(xdut.gib_p) - v(xdut.gib_n)
let path[0] = real(output[2])
let path[1] = imag(output[2])
let path[2] = real(node[2])
let path[3] = imag(node[2])
let path[8] = abs(node[0])
alter @iacip[acmag] = 0
alter @iacin[acmag] = 0
alter @vbip[acmag] = 0.5
alter @vbin[acmag] = 0.5
alter @vbin[acphase] = 180
ac lin 1 10e6 10e6
let gain[0] = abs(v(xdut.fib_p) - v(xdut.fib_n))
alter @vbip[acmag] = 0
alter @vbin[acmag] = 0

alter vindex dc = 7
alter @iacqp[acmag] = 0.5
alter @iacqn[acmag] = 0.5
alter @iacqn[acphase] = 180
ac lin 3 1e6 600e6
let output = v(rfp) - v(rfn)
let node = v(xdut.gqb_p) - v(xdut.gqb_n)
let path[4] = real(output[2])
let path[5] = imag(output[2])
let path[6] = real(node[2])
let path[7] = imag(node[2])
let path[9] = abs(node[0])
alter @iacqp[acmag] = 0
alter @iacqn[acmag] = 0
alter @vbqp[acmag] = 0.5
alter @vbqn[acmag] = 0.5
alter @vbqn[acphase] = 180
ac lin 1 10e6 10e6
let gain[1] = abs(v(xdut.fqb_p) - v(xdut.fqb_n))

* Print every figure by name: state B's codes, state C's, and den high at code 32 in state B
setplot const
compose points values 3 1 2 4 5 0
let k = 0
foreach name b0 b32 b63 c0 c63 den32
  let index = points[k]
  let group = 0
  foreach group_name ia ib ic qa qb qc
    let value = net[6 * index + group]
    echo net $group_name $name = $&value
    let group = group + 1
  end
  let k = k + 1
end
foreach bit 0 1 2 3 4 5
  let value = current[$bit]
  echo ibit i $bit = $&value
  let value = current[$bit + 6]
  echo ibit q $bit = $&value
end
let path_i_re = path[0]
let path_i_im = path[1]
let group_i_re = path[2]
let group_i_im = path[3]
let path_q_re = path[4]
let path_q_im = path[5]
let group_q_re = path[6]
let group_q_im = path[7]
let source_i = path[8]
let source_q = path[9]
let bb_gain_i = gain[0]
let bb_gain_q = gain[1]
let detector_level = gain[2]
print path_i_re path_i_im group_i_re group_i_im path_q_re path_q_im group_q_re group_q_im
print source_i source_q
print bb_gain_i bb_gain_q detector_level
rusage time
.endc
.end
