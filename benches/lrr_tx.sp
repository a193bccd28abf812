Choir transmit with the trim codes of the model loaded, full-scale 10 MHz I/Q tone
.include ip_bench.spice
.include ip_dut.spice

* Codes from the model's trim at this seed, copied in by load; the registers take them on the
* clock edge at 80 ns, so the run is 30 ns longer than tx and still settles 50 ns before its window
.param loadon=1 code_i={trim_code_i} code_q={trim_code_q}

* Transmit: enabled, no trim
ven en 0 {vdd}
vtrim trim 0 0

.option method=gear reltol=1e-4
.save v(vdd) v(rfp) v(rfn) v(ci0) v(ci1) v(ci2) v(ci3) v(ci4) v(ci5) v(cq0) v(cq1) v(cq2) v(cq3) v(cq4) v(cq5)

.control
set nfreqs=310
set fourgridsize=32768
tran 20p 230n 0 20p

* Codes that the logic holds at the end, read back from its outputs
let last = length(time) - 1
let half = v(vdd)[0] / 2
let loaded_code_i = 0
let loaded_code_q = 0
foreach bit 5 4 3 2 1 0
  let loaded_code_i = 2 * loaded_code_i + (v(ci$bit)[last] gt half)
  let loaded_code_q = 2 * loaded_code_q + (v(cq$bit)[last] gt half)
end
print loaded_code_i loaded_code_q

* Carrier and LO leak over the last common period
let vout = v(rfp)-v(rfn)
fourier 10e6 vout

let sim_ns = time[length(time)-1]*1e9
print sim_ns
rusage time
.endc
.end
