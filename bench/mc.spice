Modulus control at 2.85, 3.0 and 3.15 GHz, both ways
* t_three of 1 s: the third frequency holds to the end of the run
.param amp=0.3 f_one=2.85e9 f_two=3.0e9 f_three=3.15e9 f_four=3.15e9 t_one=150n t_two=300n t_three=1
.include bench/harness.spice
.include bench/steps.spice

Ven en_req 0 pwl(0 0 2n 0 2.05n {vdd})

* in each 150 ns block, six MC request edges 17 ns apart from 40 ns on,
* about ten output periods each
Vmc mc_req 0 pwl(0 0
+ 40n 0 40.05n {vdd} 57n {vdd} 57.05n 0 74n 0 74.05n {vdd} 91n {vdd} 91.05n 0 108n 0 108.05n {vdd} 125n {vdd} 125.05n 0
+ 190n 0 190.05n {vdd} 207n {vdd} 207.05n 0 224n 0 224.05n {vdd} 241n {vdd} 241.05n 0 258n 0 258.05n {vdd} 275n {vdd} 275.05n 0
+ 340n 0 340.05n {vdd} 357n {vdd} 357.05n 0 374n 0 374.05n {vdd} 391n {vdd} 391.05n 0 408n 0 408.05n {vdd} 425n {vdd} 425.05n 0)

.save v(emf) v(out) v(mc) v(xdut.xcore.xmodsw.mcb)
.tran 20p 450n

.control
set wr_singlescale
set wr_vecnames
run
let mcb = v(xdut.xcore.xmodsw.mcb)
wrdata wave.txt v(emf) v(out) v(mc) mcb
quit
.endc
.end
