Input buffer start-up switch, operating point and supply current, no input
* EN comes through a kit inverter pair, IBUF carries the trim DAC's 10 uA leg, and INJ
* carries the injection gates, the modulus switch and its wire, as in the pulse_former
* bench. The first figure is the time from EN at half supply to the switch's control
* CLOSE falling through half supply, which opens the switches. The rest is the settled
* operating point at 28 ns, and the supply current
* while EN is low.
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Rsource emf pin_in 50
Vsrc emf 0 0
Ven en_req 0 pwl(0 0 2n 0 2.05n {vdd})
Xdrv_a en_b en_req vdrv 0 sg13g2_inv_1
Xdrv_b en en_b vdrv 0 sg13g2_inv_1
Ibuf 0 ibuf 10u
Xbuf pin_in inj en ibuf vdd 0 inbuf
XMG1 0 inj 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMG2 0 inj 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMG3 0 inj 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMG4 0 inj 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMG5 0 inj5 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMPASSN inj5 vdd inj 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPASSP inj5 0 inj vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCW inj 0 cparasitic c=6f

.tran 10p 30n
.meas tran switch_open trig v(en) val={vdd / 2} rise=1 targ v(xbuf.close) val={vdd / 2} fall=1
.meas tran switch_closed_ns param='1e9 * switch_open'
.meas tran supply_a avg i(vdd) from=28n to=30n
.meas tran supply_ua param='-1e6 * supply_a'
.meas tran off_supply_a avg i(vdd) from=1n to=1.9n
.meas tran off_supply_na param='-1e9 * off_supply_a'
.meas tran ibuf_v avg v(ibuf) from=28n to=30n
.meas tran gate_v avg v(xbuf.gate) from=28n to=30n
.meas tran foot_v avg v(xbuf.foot) from=28n to=30n
.meas tran amp_v avg v(xbuf.amp) from=28n to=30n
.meas tran square_v avg v(xbuf.square) from=28n to=30n
.meas tran inj_v avg v(inj) from=28n to=30n
.control
run
quit
.endc
.end
