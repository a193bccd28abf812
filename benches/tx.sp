Choir transmit, full-scale 10 MHz I/Q tone
.include ip_bench.spice
.include ip_dut.spice

* Transmit: enabled, no trim
ven en 0 {vdd}
vtrim trim 0 0


.option method=gear reltol=1e-4
.save v(rfp) v(rfn) v(xdut.xanalog.fia_p) v(xdut.xanalog.fia_n)

.control
set nfreqs=310
set fourgridsize=32768
tran 20p 200n 0 20p

* Carrier and products over the last common period
let vout = v(rfp)-v(rfn)
fourier 10e6 vout

* Follower output, for the 2fLO component
let vfollow = v(xdut.xanalog.fia_p)-v(xdut.xanalog.fia_n)
fourier 10e6 vfollow

let sim_ns = time[length(time)-1]*1e9
print sim_ns
rusage time
.endc
.end
