Core lock window with ideal INJ pulses, against pulse width and trim code
* The core alone, biased by the trim DAC from a 10 uA reference, with INJ driven by an
* ideal pulse train through 50 ohm (a characterisation of the ring, not a row). Each case
* prints the output period in input cycles; a held modulus prints exactly 4 or 5, and a
* negative count means too few output edges.
.param code=3 width=100p fin=2.75e9 mc_level=0
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 2n 0 2.05n {vdd})
Vt2 trim2 0 {vdd * floor(code / 4)}
Vt1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vt0 trim0 0 {vdd * (code - 2 * floor(code / 2))}
Iref iref 0 10u
Xdac iref en trim2 trim1 trim0 pbias nbias ibuf vdd 0 trimdac
* the input buffer's mirror diode on the buffer leg
XMIBUF ibuf ibuf 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Vmc mc 0 {mc_level * vdd}
Vinj inj_src 0 pulse(0 {vdd} 0 20p 20p {width - 20p} {1 / fin})
Rinj inj_src inj 50
Xcore inj mc en pbias nbias tap vdd 0 core
XCT tap 0 cparasitic c=3f
.save v(tap)
.tran 5p 60n

.control
foreach w 60p 95p 120p
  foreach c 0 2 4 7
    foreach f 2.75e9 3.25e9
      foreach m 0 1
        alterparam fin = $f
        alterparam mc_level = $m
        alterparam width = $w
        alterparam code = $c
        reset
        run
        let span = -1
        meas tran span trig v(tap) val=0.6 rise=12 targ v(tap) val=0.6 rise=22
        let cycles = span / 10 * $f
        echo "width $w code $c fin $f mc $m cycles $&cycles"
      end
    end
  end
end
quit
.endc
.end
