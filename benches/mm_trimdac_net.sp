Choir trim DAC step at the I network inputs, LO states B and C
vdd vdd 0 {vdd}
iref0 vdd nb 10u
xmb nb nb 0 0 sg13_lv_nmos w=4u l=1u ng=1

* baseband held at its common mode behind 500 ohm a side
vcm cm 0 0.7
r1 cm inp 500
r2 cm inn 500

* code bits, c5 is the MSB, and the half-unit cell's switch
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vhalf half 0 0

* DAC into node 1 through current probes, biquad at code 0 with its loops closed
vlow low 0 0
xdac vdd 0 c0 c1 c2 c3 c4 c5 dacp dacn nb half choir_trimdac
vprobep dacp n1p 0
vproben dacn n1n 0
xbq vdd 0 inp inn outp outn n1p n1n low low low low nb cm1 cm1 cm2 cm2 choir_biquad

* One follower pair a group into the I networks, as in the analog top
xfa vdd 0 outp outn fia_p fia_n nb choir_follower
xfb vdd 0 outp outn fib_p fib_n nb choir_follower
xfc vdd 0 outp outn fic_p fic_n nb choir_follower
xhrm 0 fia_p fia_n fib_p fib_n fic_p fic_n gia_p gia_n gib_p gib_n gic_p gic_n
+ lo0 lo45 lo90 lo135 lo180 lo225 lo270 lo315 choir_hrm

* LO frozen through 50 ohm, state B to start with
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

.option noopiter
.control
op
let supply = v(vdd)
set high = $&supply
* Network inputs at codes 0 and 63, and at code 32 with the half-unit cell on, in LO states B
* and C. A group is loaded in one state and open in the other, so the mean of the two is its
* value with the LO running.
setplot const
let net = vector(18) * 0
let half_off_b = vector(3) * 0
let half_off_c = vector(3) * 0
let lsb_group = vector(3) * 0
let range_group = vector(3) * 0
let half_group = vector(3) * 0
let index = 0
foreach state 1 2
  if $state eq 1
    foreach phase 0 45 90 135
      alter vlo$phase dc = 0
    end
    foreach phase 180 225 270 315
      alter vlo$phase dc = $high
    end
  else
    foreach phase 0 45 270 315
      alter vlo$phase dc = $high
    end
    foreach phase 90 135 180 225
      alter vlo$phase dc = 0
    end
  end
  foreach setting 0 63 32
    foreach bit 0 1 2 3 4 5
      if $setting eq 0
        alter vc$bit dc = 0
      else
        alter vc$bit dc = $high
      end
    end
    if $setting eq 32
      foreach bit 0 1 2 3 4
        alter vc$bit dc = 0
      end
      alter vhalf dc = $high
    end
    op
    let net[index] = 1000 * (v(fia_p) - v(fia_n))
    let net[index + 1] = 1000 * (v(fib_p) - v(fib_n))
    let net[index + 2] = 1000 * (v(fic_p) - v(fic_n))
    let index = index + 3
    alter vhalf dc = 0
  end
end

* Code 32 with the half cell off, state C
op
let half_off_c[0] = 1000 * (v(fia_p) - v(fia_n))
let half_off_c[1] = 1000 * (v(fib_p) - v(fib_n))
let half_off_c[2] = 1000 * (v(fic_p) - v(fic_n))

* Same in state B
foreach phase 0 45
  alter vlo$phase dc = 0
end
foreach phase 180 225
  alter vlo$phase dc = $high
end
op
let half_off_b[0] = 1000 * (v(fia_p) - v(fia_n))
let half_off_b[1] = 1000 * (v(fib_p) - v(fib_n))
let half_off_b[2] = 1000 * (v(fic_p) - v(fic_n))

* Per group: LSB, range and half step at the networks, each the mean of states B and C
setplot const
foreach group 0 1 2
  let low_mean = (net[$group] + net[$group + 9]) / 2
  let high_mean = (net[$group + 3] + net[$group + 12]) / 2
  let half_on_mean = (net[$group + 6] + net[$group + 15]) / 2
  let half_off_mean = (half_off_b[$group] + half_off_c[$group]) / 2
  let lsb_group[$group] = (high_mean - low_mean) / 63
  let range_group[$group] = (high_mean - low_mean) / 2
  let half_group[$group] = (half_off_mean - half_on_mean) / lsb_group[$group]
end
let dac_lsb_net_mv = mean(lsb_group)
let dac_range_net_mv = mean(range_group)
let dac_half_lsb = mean(half_group)
let dac_lsb_net_spread_pct = 100 * (vecmax(lsb_group) - vecmin(lsb_group)) / dac_lsb_net_mv
print dac_lsb_net_mv dac_range_net_mv dac_half_lsb dac_lsb_net_spread_pct
print lsb_group half_group
rusage time
.endc
.end
