Choir supply current with the enable low
.include ip_bench.spice
.include ip_dut.spice

* Disabled, LO frozen in a legal state, baseband at its common mode
.param lorun=0 amp1=0
ven en 0 0
vtrim trim 0 0

.control
op
let standby_ua = -i(vdd)*1e6
print standby_ua
rusage time
.endc
.end
