Chirp from 2.85 to 3.15 GHz at /4
* 2.85 GHz until 100 ns after the latest lock (22 ns), a 100 ns sweep, then 150 ns at 3.15 GHz
.param amp=0.3 f_start=2.85e9 f_stop=3.15e9 t_dwell=122n t_sweep=100n
.include bench/harness.spice
.include bench/chirp.spice

Ven en_req 0 pwl(0 0 2.01n 0 2.05n {vdd})
Vmc mc_req 0 0

.save v(emf) v(pin_in) v(out)
.tran 20p 372.01n

* pin peak over 20 ns at each end of the band, the lowest of both polarities
.meas tran vpin_start_high max v(pin_in) from=22n to=42n
.meas tran vpin_start_low min v(pin_in) from=22n to=42n
.meas tran vpin_stop_high max v(pin_in) from=352n to=372n
.meas tran vpin_stop_low min v(pin_in) from=352n to=372n
.meas tran vpin_mv param='1000 * min(min(vpin_start_high, -vpin_start_low), min(vpin_stop_high, -vpin_stop_low))'

.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(emf) v(out)
quit
.endc
.end
