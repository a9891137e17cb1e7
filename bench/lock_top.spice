Lock from enable at the band's top: /5 at 3.15 GHz after a long disable
.param amp=0.3 fin=3.15e9
.include bench/harness.spice

Vsrc emf 0 sin(0 {source_gain * amp} {fin} 0)

* The MC request is high from the start, and the flip-flop, reset until 0.55 ns, takes it
* at OUT's first edge, so /5 runs from the ring's second period. The run gives 20 ns for
* lock and then eleven output periods, as each segment of the lock bench does.
* edges and stop time off trap's step lattice (bench/harness.spice)
Ven en_req 0 pwl(0 0 2.01n 0 2.05n {vdd})
Vmc mc_req 0 {vdd}

.save v(emf) v(pin_in) v(out) v(xdut.inj) v(xdut.pbias) v(xdut.nbias)
.tran 20p 40.01n

* pin peak over the last 15 ns, the lower of both polarities
.meas tran vpin_high max v(pin_in) from=25n to=40n
.meas tran vpin_low min v(pin_in) from=25n to=40n
.meas tran vpin_mv param='1000 * min(vpin_high, -vpin_low)'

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
