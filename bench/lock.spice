Lock from enable at 2.85 and 3.15 GHz, /4 and /5
.param amp=0.3 f_one=2.85e9 f_two=3.15e9 f_three=2.85e9 f_four=3.15e9 t_one=41.5n t_two=85.5n t_three=132.5n
.include bench/harness.spice
* gear 1e-4: under trap 3e-4 the first /5 segment's second period is 5.50 input cycles at
* tt, on the lock measure's half-cycle bound, and t_lock_ns moves by an output period
.include bench/exact.spice
.include bench/steps.spice

* four enables, each after 7 ns with EN low, the frequency stepped while EN is low
* Each segment runs 20 ns and then eleven output periods, so a lock within 20 ns is
* followed by the ten locked periods that the measurement needs. MC request rises at
* 79.5 ns while enabled, so the flip-flop holds MC high through the last two enables.
* Edges start 10 ps after the round times, off trap's step lattice (bench/harness.spice).
* settle_inj_ns is a 10 mV crossing of a slow tail and moves with the integration; no row
* judges it.
Ven en_req 0 pwl(0 0 2.01n 0 2.05n {vdd} 38.01n {vdd} 38.05n 0 45.01n 0 45.05n {vdd} 82.01n {vdd} 82.05n 0
+ 89.01n 0 89.05n {vdd} 129.01n {vdd} 129.05n 0 136.01n 0 136.05n {vdd})
Vmc mc_req 0 pwl(0 0 79.51n 0 79.55n {vdd})

.save v(emf) v(pin_in) v(out) v(xdut.inj) v(xdut.pbias) v(xdut.nbias)
.tran 20p 174.01n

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
