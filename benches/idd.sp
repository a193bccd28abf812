Choir supply current in transmit and in trim
.include ip_bench.spice
.include ../spice/choir.spice

* Baseband held at its common mode; trim raised at 20 ns, so den rises at the 80 ns clock edge
.param amp1=0
ven en 0 {vdd}
vtrim trim 0 pwl(0 0 20n 0 20.1n {vdd})

.save i(vdd) v(xdut.den)

* Average over whole LO periods before and after the detector is on
.meas tran idd_tx_ma avg par('-i(vdd)*1000') from=10n to=55n
.meas tran idd_trim_ma avg par('-i(vdd)*1000') from=115n to=160n
.meas tran den_low max v(xdut.den) from=10n to=55n
.meas tran den_high min v(xdut.den) from=110n to=160n

.control
tran 20p 160n 0 20p

* Report only when the detector really was off, then on
let idd_ma = max(idd_tx_ma, idd_trim_ma)
if den_low < 0.1
  if den_high > 0.5
    print idd_ma
  else
    echo "den was not high through the trim window: no trim current"
  end
else
  echo "den was high in the transmit window: no transmit current"
end
let sim_ns = 160
print sim_ns
rusage time
.endc
.end
