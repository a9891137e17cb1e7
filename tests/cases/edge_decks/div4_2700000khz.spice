Lock-edge trial div4_2700000khz, /4 at 2700.0 MHz
.include header.spice
.include cells.spice
.param fin=2700000000 amp=0.3
.include bench/harness.spice

Vsrc emf 0 sin(0 {source_gain * amp} {fin} 0)
Ven en_req 0 pwl(0 0 2.01n 0 2.05n {vdd})
Vmc mc_req 0 0
* Time in ns for the stop conditions of the run: a condition on time itself would put a
* breakpoint at each stop and change the steps.
Btick tick 0 V=time*1e9

.save v(emf) v(pin_in) v(out)
.tran 20p 58.31n
.end
