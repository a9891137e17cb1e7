Input buffer small-signal response, pin to the gain stage's output
.include bench/harness.spice

Vsrc emf 0 dc 0 ac 1
Ven en_req 0 {vdd}
Vmc mc_req 0 0

.ac dec 40 1meg 30g

.control
set wr_singlescale
set wr_vecnames
run
let gain = db(v(xdut.xinbuf.amp) / v(pin_in))
wrdata gain.txt gain
quit
.endc
.end
