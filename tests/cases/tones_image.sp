Image above the carrier
* Carrier 50 mV at 610 MHz under a 100 mV image at 590 MHz: the carrier must still be read at fLO+fBB
vcarrier a 0 sin(0 0.05 610e6)
vimage b a sin(0 0.1 590e6)
vthird d b sin(0 0.0005 1790e6)
vfifth p d sin(0 0.001 3010e6)
rload p 0 100
* A follower output: 100 mV at 10 MHz, 0.2 mV at 1190 MHz, 0.3 mV at 1200 MHz and 1 mV at 1210 MHz
vbase f1 0 sin(0.35 0.1 10e6)
vlower f2 f1 sin(0 0.0002 1190e6)
vcentre f3 f2 sin(0 0.0003 1200e6)
vupper f f3 sin(0 0.001 1210e6)
rfollow f 0 1k
.control
set nfreqs=310
set fourgridsize=32768
tran 5p 200n 0 5p
let vout = v(p)
fourier 10e6 vout
let vfollow = v(f)
fourier 10e6 vfollow
let sim_ns = time[length(time)-1]*1e9
print sim_ns
rusage time
.endc
.end
