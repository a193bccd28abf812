Two tones with the lower product larger
* Tones 60 mV at 610 MHz and 40 mV at 612.5 MHz, products 0.4 mV at 607.5 MHz and 0.1 mV at 615 MHz
vlow a 0 sin(0 0.06 610e6)
vhigh b a sin(0 0.04 612.5e6)
vproductlow c b sin(0 0.0004 607.5e6)
vproducthigh p c sin(0 0.0001 615e6)
rload p 0 100
.control
set nfreqs=250
set fourgridsize=65536
tran 10p 600n 0 10p
let vout = v(p)
fourier 2.5e6 vout
let sim_ns = time[length(time)-1]*1e9
print sim_ns
rusage time
.endc
.end
