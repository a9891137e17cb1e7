Lock-edge trial div4_406490khz, /4 at 406.5 MHz
.include header.spice
.include cells.spice
.param fin=406490304.5 amp=0.3
.include bench/harness.spice

Vsrc emf 0 sin(0 {source_gain * amp} {fin} 0)
Ven en_req 0 pwl(0 0 2.01n 0 2.05n {vdd})
Vmc mc_req 0 0
* Time in ns for the stop conditions of the run: a condition on time itself would put a
* breakpoint at each stop and change the steps.
Btick tick 0 V=time*1e9

.save v(emf) v(pin_in) v(out)
.tran 20p 263.09n
.end
