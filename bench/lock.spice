Lock from enable at 2.85 and 3.15 GHz, /4 and /5
.param amp=0.3 f_one=2.85e9 f_two=3.15e9 f_three=2.85e9 f_four=3.15e9 t_one=41.5n t_two=85.5n t_three=132.5n
.include bench/harness.spice
.include bench/steps.spice

* four enables, each after 7 ns with EN low, the frequency stepped while EN is low
* Each segment runs 20 ns and then eleven output periods, so a lock within 20 ns is
* followed by the ten locked periods that the measurement needs. MC request rises at
* 79.5 ns while enabled, so the flip-flop holds MC high through the last two enables.
* Each edge runs 40 ps from 10 ps after its round time, and the run stops at 174.01 ns, so no
* corner lies on trap's step lattice (bench/harness.spice); the segments are still counted
* from the round times.
* Under trap at tt, t_lock_ns is gear's (1e-4) within 2 ps. settle_inj_ns, the last time
* INJ's mean leaves 10 mV of its end value, falls there on a tail that moves about 2 mV a ns
* with 1 to 3 mV of structure that any small change moves: gear 9.91 and trap 9.87 ns, and
* 10.51 and 10.65 with these edges 10 ps earlier. Away from tt the setting matters more.
* At ss_cold the last segment locks once the buffer, silent after its first pulses, starts
* again: t_lock_ns is 19.9 at trap 3e-4, 19.3 at trap 1e-5, and at gear 38 (not locked) at
* 1e-4, 21.5 at 1e-5 and 18.6 at 1e-6. At ff_hot trap 3e-4 reads 7.67 where gear at 1e-4 and
* both at 1e-5 read 6.40, and at ff trap's INJ pulses, a few steps wide, vary in area with
* the steps, so INJ's mean ripples by 10 to 20 mV and settle_inj_ns reads 22 to 36 ns where
* gear reads 4 to 7 (scratch runs of the change that moved this bench to trap).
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
