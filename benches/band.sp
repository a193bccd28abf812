Choir carrier at the band edges, full-scale 12 MHz I/Q tone
.include ip_bench.spice
.include ip_dut.spice

* Transmit: enabled, no trim
ven en 0 {vdd}
vtrim trim 0 0

* 12 MHz divides both 432 and 864 MHz, so one 83.3 ns period is common to every tone
.param f1=12e6
* The default reltol moved the carrier by 0.011 dB against 1e-4 (slow_cold, 864 MHz) and runs 1.8
* times faster. The products far below the carrier move by up to 4 dB, so only the carrier is read.
.option reltol=1e-3
.save v(rfp) v(rfn)

.control
set nfreqs=370
set fourgridsize=32768
* 50 ns of settling ahead of the period: against 100 ns the carrier moved by 0.009, 0.012 and
* 0.014 dB (fast_hot and slow_cold at 864 MHz, tt at 432 MHz)
tran 20p 133.333n 0 20p

* Carrier and products over the last common period
let vout = v(rfp)-v(rfn)
fourier 12e6 vout

let sim_ns = time[length(time)-1]*1e9
print sim_ns
rusage time
.endc
.end
