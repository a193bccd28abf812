Choir sideband sense, Q = +sin with a 20 MHz tone
.include ip_bench.spice
.include ip_dut.spice

* Transmit: enabled, no trim
ven en 0 {vdd}
vtrim trim 0 0

* Flip the Q sign, so the tone must move to fLO - fBB. A 20 MHz tone divides 600 MHz and needs
* only a 50 ns period, which is enough for a sign check.
.param qsign=1 f1=20e6
* The default reltol moved the image of a tx run by 0.02 dB against 1e-4 (tt) at 1.8 times the speed
.option reltol=1e-3
.save v(rfp) v(rfn)

.control
set nfreqs=160
set fourgridsize=32768
tran 20p 100n 0 20p

* Both sidebands over the last common period
let vout = v(rfp)-v(rfn)
fourier 20e6 vout

let sim_ns = time[length(time)-1]*1e9
print sim_ns
rusage time
.endc
.end
