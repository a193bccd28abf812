Choir trim path at the whole IP's operating point, for the LRR model
.include ROOT/spice/choir_analog.spice

* Supply, reference, baseband at its common mode behind 500 ohm
* A shunt of 1e12 ohm at every node keeps the floating nodes of the idle detector and dummies
* from a singular matrix; it moved no network offset by 1 uV and saved a quarter of the run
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

* LO frozen in a legal state through 50 ohm, lo180 to lo315 high as in the operating-point bench
vlo0 los0 0 0
vlo45 los45 0 0
vlo90 los90 0 0
vlo135 los135 0 0
vlo180 los180 0 {vdd}
vlo225 los225 0 {vdd}
vlo270 los270 0 {vdd}
vlo315 los315 0 {vdd}
rlo0 los0 lo0 50
rlo45 los45 lo45 50
rlo90 los90 lo90 50
rlo135 los135 lo135 50
rlo180 los180 lo180 50
rlo225 los225 lo225 50
rlo270 los270 lo270 50
rlo315 los315 lo315 50

* Transmit, bandwidth code 0, the logic's outputs as sources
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
vci5 ci5 0 0
vcq0 cq0 0 0
vcq1 cq1 0 0
vcq2 cq2 0 0
vcq3 cq3 0 0
vcq4 cq4 0 0
vcq5 cq5 0 0

* PA driver load
rload rfp rfn 100
cload rfp rfn 1p

xdut vdd 0 bbi_p bbi_n bbq_p bbq_n lo0 lo45 lo90 lo135 lo180 lo225 lo270 lo315
+ iref en bw bw bw bw rfp rfn ci0 ci1 ci2 ci3 ci4 ci5 cq0 cq1 cq2 cq3 cq4 cq5
+ den selq swap hold_a hold_b cmp_clk cmp_swap cmp_out choir_analog

* Test currents into the centre group nodes, for the path to rfp/rfn at fLO
iacip 0 xdut.gib_p dc 0 ac 0
iacin 0 xdut.gib_n dc 0 ac 0
iacqp 0 xdut.gqb_p dc 0 ac 0
iacqn 0 xdut.gqb_n dc 0 ac 0

.control
op
let supply = v(vdd)
set high = $&supply

* Figures live in the constant plot, which every analysis can reach
setplot const
let net = vector(48) * 0
let path = vector(10) * 0
let gain = vector(3) * 0

* Codes 0, then each bit alone, then 32 and 33; network offsets of each group in mV
let index = 0
foreach code 0 1 2 4 8 16 32 33
  let rest = $code
  foreach bit 0 1 2 3 4 5
    if rest - 2 * floor(rest / 2) > 0.5
      alter vci$bit dc = $high
      alter vcq$bit dc = $high
    else
      alter vci$bit dc = 0
      alter vcq$bit dc = 0
    end
    let rest = floor(rest / 2)
  end
  op
  let net[index] = 1000 * (v(xdut.fia_p) - v(xdut.fia_n))
  let net[index + 1] = 1000 * (v(xdut.fib_p) - v(xdut.fib_n))
  let net[index + 2] = 1000 * (v(xdut.fic_p) - v(xdut.fic_n))
  let net[index + 3] = 1000 * (v(xdut.fqa_p) - v(xdut.fqa_n))
  let net[index + 4] = 1000 * (v(xdut.fqb_p) - v(xdut.fqb_n))
  let net[index + 5] = 1000 * (v(xdut.fqc_p) - v(xdut.fqc_n))
  let index = index + 6
end

* Codes back at 32: the MSB alone high
foreach bit 0 1 2 3 4
  alter vci$bit dc = 0
  alter vcq$bit dc = 0
end

* Each channel's centre group alone conducts, with all its paths direct (I: lo315 to lo90 high,
* Q: lo45 to lo180 high). In the operating-point state some paths of a group are direct and some
* crossed, which short the follower pair through the network and read 1.5 dB less baseband gain.
* Per channel: the path from the centre group node to rfp - rfn at fLO per ampere, the node's
* source resistance at 1 MHz, where the coupling capacitors are open, and the baseband gain to
* the centre network at fBB for the full-scale carrier.
foreach phase 0 45 90 315
  alter vlo$phase dc = $high
end
foreach phase 135 180 225 270
  alter vlo$phase dc = 0
end
alter @iacip[acmag] = 0.5
alter @iacin[acmag] = 0.5
alter @iacin[acphase] = 180
ac lin 1 600e6 600e6
let path[0] = real(v(rfp) - v(rfn))
let path[1] = imag(v(rfp) - v(rfn))
let path[2] = real(v(xdut.gib_p) - v(xdut.gib_n))
let path[3] = imag(v(xdut.gib_p) - v(xdut.gib_n))
ac lin 1 1e6 1e6
let path[8] = abs(v(xdut.gib_p) - v(xdut.gib_n))
alter @iacip[acmag] = 0
alter @iacin[acmag] = 0
alter @vbip[acmag] = 0.5
alter @vbin[acmag] = 0.5
alter @vbin[acphase] = 180
ac lin 1 10e6 10e6
let gain[0] = abs(v(xdut.fib_p) - v(xdut.fib_n))
alter @vbip[acmag] = 0
alter @vbin[acmag] = 0

foreach phase 135 180
  alter vlo$phase dc = $high
end
foreach phase 0 315
  alter vlo$phase dc = 0
end
alter @iacqp[acmag] = 0.5
alter @iacqn[acmag] = 0.5
alter @iacqn[acphase] = 180
ac lin 1 600e6 600e6
let path[4] = real(v(rfp) - v(rfn))
let path[5] = imag(v(rfp) - v(rfn))
let path[6] = real(v(xdut.gqb_p) - v(xdut.gqb_n))
let path[7] = imag(v(xdut.gqb_p) - v(xdut.gqb_n))
ac lin 1 1e6 1e6
let path[9] = abs(v(xdut.gqb_p) - v(xdut.gqb_n))
alter @iacqp[acmag] = 0
alter @iacqn[acmag] = 0
alter @vbqp[acmag] = 0.5
alter @vbqn[acmag] = 0.5
alter @vbqn[acphase] = 180
ac lin 1 10e6 10e6
let gain[1] = abs(v(xdut.fqb_p) - v(xdut.fqb_n))

* Trim mode: the detector's output level, the comparator's input common mode
alter vden dc = $high
op
let gain[2] = (v(xdut.det_a) + v(xdut.det_b)) / 2

* Print every figure by name
setplot const
let index = 0
foreach code 0 1 2 4 8 16 32 33
  foreach group ia ib ic qa qb qc
    let value = net[index]
    echo net $group $code = $&value
    let index = index + 1
  end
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
