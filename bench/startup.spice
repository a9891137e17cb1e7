Input buffer start-up from enable, no input signal
.include bench/harness.spice

Vsrc emf 0 0
Ven en_req 0 pwl(0 0 2n 0 2.05n {vdd})
Vmc mc_req 0 0

.save v(en) v(xdut.inj)
.tran 20p 32n

.control
set wr_singlescale
set wr_vecnames
run
let inj = v(xdut.inj)
wrdata wave.txt v(en) inj
quit
.endc
.end
