Choir carrier on transistors for the model's agreement, full-scale 12 MHz I/Q tone, LO 600 MHz
.include benches/ip_bench.spice
.include spice/choir_analog.spice

* Transmit: the analog top with the codes held at mid-scale and the detector idle, as the trim
* logic leaves them after reset, so the run carries no co-simulation
vhold held 0 0
vmid mid 0 {vdd}
ven en 0 {vdd}
xanalog vdd 0 bbi_p bbi_n bbq_p bbq_n lo0 lo45 lo90 lo135 lo180 lo225 lo270 lo315
+ iref en bw0 bw1 bw2 bw3 rfp rfn held held held held held mid held held held held held mid
+ held held held held held held held cmp_out choir_analog

* 12 MHz divides 600 MHz, so one 83.3 ns period is common to every tone
.param f1=12e6
* The default reltol keeps the run short; only the carrier is read.
.option reltol=1e-3
.save v(rfp) v(rfn)

.control
set nfreqs=52
set fourgridsize=32768
tran 20p 133.333n 0 20p

* Carrier over the last common period
let vout = v(rfp)-v(rfn)
fourier 12e6 vout

let sim_ns = time[length(time)-1]*1e9
print sim_ns
rusage time
.endc
.end
