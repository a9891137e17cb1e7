Bias start-up of the trim DAC with the ring running
* The DAC and the core, with INJ an ideal 95 ps pulse train at 3 GHz through 50 ohm and MC
* low. Each code writes its own waveform, and prescaler.post bias_settle takes the mean over
* one output period, so the ring's ripple on PBIAS and NBIAS drops out.
.param code=3
.options method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 2n 0 2.05n {vdd})
Vt2 trim2 0 {vdd * floor(code / 4)}
Vt1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vt0 trim0 0 {vdd * (code - 2 * floor(code / 2))}
Iref iref 0 10u
Xdac iref en trim2 trim1 trim0 pbias nbias ibuf vdd 0 trimdac

* input buffer's IBUF diode
XMIBUF ibuf ibuf 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

Vmc mc 0 0
Vinj inj_src 0 pulse(0 {vdd} 0 15p 15p 80p {1 / 3e9})
Rinj inj_src inj 50
Xcore inj mc en pbias nbias tap vdd 0 core
XCT tap 0 cparasitic c=3f
.save v(pbias) v(nbias)
.tran 5p 35n

.control
set wr_singlescale
set wr_vecnames
foreach c 0 3 7
  alterparam code = $c
  reset
  run
  wrdata bias_code{$c}.txt v(pbias) v(nbias)
end
quit
.endc
.end
