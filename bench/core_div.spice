Extracted core dividing 3.0 GHz by 4, then by 5, each entered from enable
.param fin=3e9 amp=0.3
.include bench/harness.spice
.include circuit/inbuf.spice
.include circuit/trimdac.spice
.include circuit/outbuf.spice

Vsrc emf 0 sin(0 {source_gain * amp} {fin} 0)

* /4 from enable at 2 ns, counted from 22 ns; MC request set at 63 ns and taken by OUT;
* EN off at 66 ns and on again at 73 ns, so /5 is entered from enable and counted from 93 ns
* edges and stop time off trap's step lattice (bench/harness.spice)
Ven en_req 0 pwl(0 0 2.01n 0 2.05n {vdd} 66.01n {vdd} 66.05n 0 73.01n 0 73.05n {vdd})
Vmc mc_req 0 pwl(0 0 63.01n 0 63.05n {vdd})

.save v(emf) v(pin_in) v(out)
.tran 20p 146.01n

* pin peak over 60 input cycles, the lower of its two polarities
.meas tran vpin_high max v(pin_in) from=22n to=42n
.meas tran vpin_low min v(pin_in) from=22n to=42n
.meas tran vpin_mv param='1000 * min(vpin_high, -vpin_low)'

.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(emf) v(out)
quit
.endc
.end
