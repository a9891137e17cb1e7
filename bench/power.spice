Supply power at 3.0 GHz, /4 and /5, at the recorded code and at codes 0 and 7
.param fin=3e9 amp=0.3
.include bench/harness.spice

Vsrc emf 0 sin(0 {amp} {fin} 0)
Ven en_req 0 pwl(0 0 2n 0 2.05n {vdd})
Vmc mc_req 0 pwl(0 0 88n 0 88.05n {vdd})

* 40 periods of /4 from 30 ns, 40 periods of /5 from 100 ns
.save v(vdd) i(vdd)
.tran 20p 170n

.control
run
let supply = -1000 * v(vdd) * i(vdd)
meas tran p4 avg supply from=30n to=83.333n
meas tran p5 avg supply from=100n to=166.667n
let p_mw = 0.5 * (p4 + p5 + abs(p4 - p5))
print p_mw

alterparam trim_code = 0
reset
run
let supply = -1000 * v(vdd) * i(vdd)
meas tran p4_code0 avg supply from=30n to=83.333n
meas tran p5_code0 avg supply from=100n to=166.667n
let p_code0_mw = 0.5 * (p4_code0 + p5_code0 + abs(p4_code0 - p5_code0))
print p_code0_mw

alterparam trim_code = 7
reset
run
let supply = -1000 * v(vdd) * i(vdd)
meas tran p4_code7 avg supply from=30n to=83.333n
meas tran p5_code7 avg supply from=100n to=166.667n
let p_code7_mw = 0.5 * (p4_code7 + p5_code7 + abs(p4_code7 - p5_code7))
print p_code7_mw
quit
.endc
.end
