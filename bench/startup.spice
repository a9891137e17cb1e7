Input buffer start-up from enable, no input signal, at the gain stage's output
.include bench/harness.spice

Vsrc emf 0 0
Ven en_req 0 pwl(0 0 2.01n 0 2.05n {vdd})
Vmc mc_req 0 0

.save v(en) v(xdut.xinbuf.amp)
.tran 20p 32.01n

.control
set wr_singlescale
set wr_vecnames
run
let amp = v(xdut.xinbuf.amp)
wrdata wave.txt v(en) amp
quit
.endc
.end
