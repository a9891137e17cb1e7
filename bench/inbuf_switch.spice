Input buffer start-up switch and bias current, no input
* EN comes through a kit inverter pair; INJ carries the five injection gates of the ring
* and its wire. The figure is the time from EN at half supply to the switch's control
* CLOSE falling through half supply, which opens the switch. The buffer alone is on Vdd,
* so its current is the self-biased inverter's, once settled.
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Rsource emf pin_in 50
Vsrc emf 0 0
Ven en_req 0 pwl(0 0 2n 0 2.05n {vdd})
Xdrv_a en_b en_req vdrv 0 sg13g2_inv_1
Xdrv_b en en_b vdrv 0 sg13g2_inv_1
Xbuf pin_in inj en vdd 0 inbuf
XMG1 0 inj 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMG2 0 inj 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMG3 0 inj 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMG4 0 inj 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMG5 0 inj 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCW inj 0 cparasitic c=13f

.tran 10p 12n
.meas tran switch_open trig v(en) val={vdd / 2} rise=1 targ v(xbuf.close) val={vdd / 2} fall=1
.meas tran switch_closed_ns param='1e9 * switch_open'
.meas tran supply_a avg i(vdd) from=10n to=12n
.meas tran supply_ua param='-1e6 * supply_a'
.control
run
quit
.endc
.end
