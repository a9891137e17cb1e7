Supply power at 3.0 GHz, /4 and /5, at the recorded code and at codes 0 and 7
.param fin=3e9 amp=0.3 t_mc=75.51n
.include bench/harness.spice

Vsrc emf 0 sin(0 {source_gain * amp} {fin} 0)
Ven en_req 0 pwl(0 0 2.01n 0 2.05n {vdd})
Vmc mc_req 0 pwl(0 0 {t_mc} 0 {t_mc + 4e-11} {vdd})

* recorded code: 40 periods of /4 from the latest lock (22 ns), then 40 of /5 once the
* new modulus has taken over
.save v(vdd) i(vdd) v(pin_in)
.tran 20p 147.01n

.control
run
let supply = -1000 * v(vdd) * i(vdd)
meas tran p4 avg supply from=22n to=75.333n
meas tran p5 avg supply from=80n to=146.667n
let p_mw = 0.5 * (p4 + p5 + abs(p4 - p5))
print p_mw

* pin peak over 60 input cycles, the lower of its two polarities
meas tran vpin_high max v(pin_in) from=22n to=42n
meas tran vpin_low min v(pin_in) from=22n to=42n
let vpin_mv = 500 * (vpin_high - vpin_low - abs(vpin_high + vpin_low))
print vpin_mv

* codes 0 and 7 only bound the trim range's power, so 10 periods of each modulus do
alterparam trim_code = 0
alterparam t_mc = 35.51e-9
reset
tran 20p 57.01n
let supply = -1000 * v(vdd) * i(vdd)
meas tran p4_code0 avg supply from=22n to=35.333n
meas tran p5_code0 avg supply from=40n to=56.667n
let p_code0_mw = 0.5 * (p4_code0 + p5_code0 + abs(p4_code0 - p5_code0))
print p_code0_mw

alterparam trim_code = 7
reset
tran 20p 57.01n
let supply = -1000 * v(vdd) * i(vdd)
meas tran p4_code7 avg supply from=22n to=35.333n
meas tran p5_code7 avg supply from=40n to=56.667n
let p_code7_mw = 0.5 * (p4_code7 + p5_code7 + abs(p4_code7 - p5_code7))
print p_code7_mw
quit
.endc
.end
