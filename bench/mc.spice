Modulus control at 2.85, 3.0 and 3.15 GHz, both ways
* t_three of 1 s: the third frequency holds to the end of the run
.param amp=0.3 f_one=2.85e9 f_two=3.0e9 f_three=3.15e9 f_four=3.15e9 t_one=57n t_two=92.5n t_three=1
.include bench/harness.spice
.include bench/steps.spice

Ven en_req 0 pwl(0 0 2.01n 0 2.05n {vdd})

* at each frequency one MC request edge up and one down, each new modulus held about
* ten output periods; the first up edge follows the latest lock (22 ns), and each later
* frequency gets 5 ns to settle after its step before its first edge
* edges and stop time off trap's step lattice (bench/harness.spice)
Vmc mc_req 0 pwl(0 0
+ 25.01n 0 25.05n {vdd} 43.01n {vdd} 43.05n 0
+ 62.01n 0 62.05n {vdd} 79.01n {vdd} 79.05n 0
+ 97.51n 0 97.55n {vdd} 113.51n {vdd} 113.55n 0)

.save v(emf) v(pin_in) v(out) v(mc) v(xdut.xcore.xmodsw_mcb)
.tran 20p 127.01n

* pin peak over 20 ns at each end of the band, the lowest of both polarities
.meas tran vpin_start_high max v(pin_in) from=35n to=55n
.meas tran vpin_start_low min v(pin_in) from=35n to=55n
.meas tran vpin_stop_high max v(pin_in) from=105n to=125n
.meas tran vpin_stop_low min v(pin_in) from=105n to=125n
.meas tran vpin_mv param='1000 * min(min(vpin_start_high, -vpin_start_low), min(vpin_stop_high, -vpin_stop_low))'

.control
set wr_singlescale
set wr_vecnames
run
let mcb = v(xdut.xcore.xmodsw_mcb)
wrdata wave.txt v(emf) v(out) v(mc) mcb
quit
.endc
.end
