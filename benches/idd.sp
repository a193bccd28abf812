Choir supply current in transmit and in trim
.include ip_bench.spice
.include ip_dut.spice

* Baseband held at its common mode; trim raised at 20 ns, so den rises at the 80 ns clock edge
.param amp1=0
ven en 0 {vdd}
vtrim trim 0 pwl(0 0 20n 0 20.1n {vdd})

* The default reltol moved both currents by under 0.005 mA against 1e-4 (tt) and runs twice as fast
.option reltol=1e-3
.save i(vdd) v(xdut.den)

.control
tran 20p 135n 0 20p

* Average over whole LO periods before and after the detector is on
meas tran idd_tx avg i(vdd) from=10n to=40n
meas tran idd_trim avg i(vdd) from=115n to=135n
meas tran den_low max v(xdut.den) from=10n to=40n
meas tran den_high min v(xdut.den) from=110n to=135n

* Take the larger of the two, and report it only when the detector really was off, then on
let idd_tx_ma = -1000*idd_tx
let idd_trim_ma = -1000*idd_trim
print idd_tx_ma
print idd_trim_ma
let idd_ma = idd_tx_ma
if idd_trim_ma > idd_tx_ma
  let idd_ma = idd_trim_ma
end
if den_low < 0.1
  if den_high > 0.5
    print idd_ma
  else
    echo "den was not high through the trim window: no trim current"
  end
else
  echo "den was high in the transmit window: no transmit current"
end
let sim_ns = 135
print sim_ns
rusage time
.endc
.end
