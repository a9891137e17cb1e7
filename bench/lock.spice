Lock from enable at 2.85 and 3.15 GHz, /4 and /5
.param amp=0.3 f_one=2.85e9 f_two=3.15e9 f_three=2.85e9 f_four=3.15e9 t_one=60n t_two=120n t_three=180n
.include bench/harness.spice
.include bench/steps.spice

* four enables; MC request rises at 108 ns while enabled, so the flip-flop
* holds MC high through the last two enables
Ven en_req 0 pwl(0 0 2n 0 2.05n {vdd} 55n {vdd} 55.05n 0 62n 0 62.05n {vdd} 115n {vdd} 115.05n 0
+ 122n 0 122.05n {vdd} 175n {vdd} 175.05n 0 182n 0 182.05n {vdd})
Vmc mc_req 0 pwl(0 0 108n 0 108.05n {vdd})

.save v(emf) v(out) v(xdut.inj) v(xdut.pbias) v(xdut.nbias)
.tran 20p 240n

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
