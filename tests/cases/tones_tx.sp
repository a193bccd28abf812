Known tones for the transmit measure
* Carrier 100 mV peak at 610 MHz, image 3 mV at 590 MHz, LO 0.5 mV at 600 MHz,
* 1 mV at 1790 MHz and 0.2 mV at 3010 MHz, over a 100 ns common period
vcarrier a 0 sin(0 0.1 610e6)
vimage b a sin(0 0.003 590e6)
vlo c b sin(0 0.0005 600e6)
vthird d c sin(0 0.001 1790e6)
vfifth p d sin(0 0.0002 3010e6)
vcommon n 0 0.86
rload p n 100
* A follower output: 150 mV at 10 MHz, 1.5 mV at 1190 MHz and 0.5 mV at 1210 MHz (2fLO -+ fBB)
vbase f1 0 sin(0.35 0.15 10e6)
vlower f2 f1 sin(0 0.0015 1190e6)
vupper f f2 sin(0 0.0005 1210e6)
rfollow f 0 1k
.control
set nfreqs=310
set fourgridsize=32768
tran 5p 200n 0 5p
let vout = v(p)-v(n)
fourier 10e6 vout
let vfollow = v(f)
fourier 10e6 vfollow
let sim_ns = time[length(time)-1]*1e9
print sim_ns
rusage time
.endc
.end
