Short chirp from 2.85 to 3.15 GHz at /5, with INJ and INJ5 saved
* For mismatch draws: 2.85 GHz until 8 ns after the latest lock (22 ns), a 40 ns sweep,
* then 10 ns at 3.15 GHz
.param amp=0.3 f_start=2.85e9 f_stop=3.15e9 t_dwell=30n t_sweep=40n
.include bench/harness.spice
.include bench/chirp.spice

Ven en_req 0 pwl(0 0 2.01n 0 2.05n {vdd})
* MC request high from the start, taken by the first OUT edge
Vmc mc_req 0 {vdd}

.save v(emf) v(pin_in) v(out) v(xdut.inj) v(xdut.xcore.inj5)
.tran 20p 80.01n

* pin peak over 8 ns at each end of the band, the lowest of both polarities
.meas tran vpin_start_high max v(pin_in) from=22n to=30n
.meas tran vpin_start_low min v(pin_in) from=22n to=30n
.meas tran vpin_stop_high max v(pin_in) from=72n to=80n
.meas tran vpin_stop_low min v(pin_in) from=72n to=80n
.meas tran vpin_mv param='1000 * min(min(vpin_start_high, -vpin_start_low), min(vpin_stop_high, -vpin_stop_low))'

.control
set wr_singlescale
set wr_vecnames
run
let inj = v(xdut.inj)
let inj5 = v(xdut.xcore.inj5)
wrdata wave.txt v(emf) v(out) inj inj5
quit
.endc
.end
