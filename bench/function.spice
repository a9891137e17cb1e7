Function at 3.0 GHz, /4 then /5, each entered from enable
.param fin=3e9 amp=0.3
.include bench/harness.spice

Vsrc emf 0 sin(0 {amp} {fin} 0)

* /4 from enable at 2 ns; MC request set at 160 ns and captured by OUT;
* EN off at 165 ns and on again at 175 ns, so /5 is entered from enable
Ven en_req 0 pwl(0 0 2n 0 2.05n {vdd} 165n {vdd} 165.05n 0 175n 0 175.05n {vdd})
Vmc mc_req 0 pwl(0 0 160n 0 160.05n {vdd})

.save v(emf) v(pin_in) v(out) v(en) v(mc)
.tran 20p 380n
* pin amplitude from the rms over 60 whole input cycles
.meas tran vpin_rms rms v(pin_in) from=20n to=40n
.meas tran vpin_mv param='1000 * sqrt(2) * vpin_rms'

.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(emf) v(out) v(en) v(mc)
quit
.endc
.end
