Free-running ring at every trim code, MC low and high, no input
.param mc_level=0
.include bench/harness.spice

Vsrc emf 0 0
Ven en_req 0 pwl(0 0 2n 0 2.05n {vdd})
Vmc mc_req 0 {mc_level * vdd}
Vcode code_probe 0 {trim_code}

.save v(out) v(code_probe)
.tran 20p 52n

* the recorded code first, then every code; MC high is taken by the
* flip-flop at the first OUT edge
.control
run
meas tran recorded_code find v(code_probe) at=1n
foreach level 0 1
  foreach code 0 1 2 3 4 5 6 7
    alterparam mc_level = $level
    alterparam trim_code = $code
    reset
    run
    meas tran ten_periods trig v(out) val=0.6 rise=5 targ v(out) val=0.6 rise=15
    let f0 = 10 / ten_periods / 1e6
    set name = f0_mc{$level}_code{$code}_mhz
    echo "$name = $&f0"
  end
end
quit
.endc
.end
