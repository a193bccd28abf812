Choir supply current with the enable low
.include ip_bench.spice
.include ip_dut.spice

* Disabled, LO frozen in a legal state, baseband at its common mode
.param lorun=0 amp1=0
ven en 0 0
vtrim trim 0 0

.control
* Settle 3 ns past the operating point and read the last point
* The operating point can leave the comparator's SR latch at its metastable point, where its
* output stages draw over 100 uA at fast_hot, and the short transient lets the latch fall.
tran 10p 3n
let last = length(time)-1
let standby_ua = -i(vdd)[last]*1e6
print standby_ua
rusage time
.endc
.end
