Lock from enable at 2.85 and 3.15 GHz, /4 and /5
.param amp=0.3 f_one=2.85e9 f_two=3.15e9 f_three=2.85e9 f_four=3.15e9 t_one=41.5n t_two=85.5n t_three=132.5n
.include bench/harness.spice
* settle_inj_ns moves past its floor under the harness's trap setting at tt (doc/tolerance.md)
.include bench/exact.spice
.include bench/steps.spice

* four enables, each after 7 ns with EN low, the frequency stepped while EN is low
* Each segment runs 20 ns and then eleven output periods, so a lock within 20 ns is
* followed by the ten locked periods that the measurement needs. MC request rises at
* 79.5 ns while enabled, so the flip-flop holds MC high through the last two enables.
Ven en_req 0 pwl(0 0 2n 0 2.05n {vdd} 38n {vdd} 38.05n 0 45n 0 45.05n {vdd} 82n {vdd} 82.05n 0
+ 89n 0 89.05n {vdd} 129n {vdd} 129.05n 0 136n 0 136.05n {vdd})
Vmc mc_req 0 pwl(0 0 79.5n 0 79.55n {vdd})

.save v(emf) v(pin_in) v(out) v(xdut.inj) v(xdut.pbias) v(xdut.nbias)
.tran 20p 174n

* pin peak over 20 ns at the end of each /4 segment, the lowest of both polarities
.meas tran vpin_start_high max v(pin_in) from=18n to=38n
.meas tran vpin_start_low min v(pin_in) from=18n to=38n
.meas tran vpin_stop_high max v(pin_in) from=59n to=79n
.meas tran vpin_stop_low min v(pin_in) from=59n to=79n
.meas tran vpin_mv param='1000 * min(min(vpin_start_high, -vpin_start_low), min(vpin_stop_high, -vpin_stop_low))'

.control
set wr_singlescale
set wr_vecnames
run
let inj = v(xdut.inj)
let pbias = v(xdut.pbias)
let nbias = v(xdut.nbias)
wrdata wave.txt v(emf) v(out) inj pbias nbias
quit
.endc
.end
