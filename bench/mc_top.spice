Modulus control at the top of the band: /4 locked from enable at 3.15 GHz, then MC toggled
.param amp=0.3 fin=3.15e9
.include bench/harness.spice

Vsrc emf 0 sin(0 {source_gain * amp} {fin} 0)
Ven en_req 0 pwl(0 0 2.01n 0 2.05n {vdd})

* /4 from enable, then the MC request toggled every 6.5 ns from 45 ns, as a swallow counter
* that counts a few periods of each modulus asks for it: four changes each way, each new
* modulus held four to five output periods
* edges and stop time off trap's step lattice (bench/harness.spice)
Vmc mc_req 0 pwl(0 0
+ 45.01n 0 45.05n {vdd} 51.51n {vdd} 51.55n 0
+ 58.01n 0 58.05n {vdd} 64.51n {vdd} 64.55n 0
+ 71.01n 0 71.05n {vdd} 77.51n {vdd} 77.55n 0
+ 84.01n 0 84.05n {vdd} 90.51n {vdd} 90.55n 0)

.save v(emf) v(pin_in) v(out) v(mc) v(xdut.xcore.xmodsw_mcb)
.tran 20p 99.01n

* pin peak over 20 ns before the first change and over the last 20 ns, the lowest of both
* polarities
.meas tran vpin_start_high max v(pin_in) from=24n to=44n
.meas tran vpin_start_low min v(pin_in) from=24n to=44n
.meas tran vpin_stop_high max v(pin_in) from=78n to=98n
.meas tran vpin_stop_low min v(pin_in) from=78n to=98n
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
