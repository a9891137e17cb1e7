Chirp from 2.85 to 3.15 GHz at /5
.param amp=0.3 f_start=2.85e9 f_stop=3.15e9 t_dwell=62n t_sweep=600n
.include bench/harness.spice
.include bench/chirp.spice

Ven en_req 0 pwl(0 0 2n 0 2.05n {vdd})
* MC request high from the start, taken by the first OUT edge
Vmc mc_req 0 {vdd}

.save v(emf) v(out)
.tran 20p 812n

.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(emf) v(out)
quit
.endc
.end
