Candidate pulse-forming input buffer: INJ window, swing and supply current
* The buffer alone, fed through 50 ohm, with the reference leg as a 10 uA source into IBUF.
* INJ carries five 2 um injection gates, the modulus switch's transmission gate and 8 fF of
* wire. Each case prints INJ's peak, its width at half swing and the buffer's supply current.
.param fin=3e9 amp=0.3
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Ven en_req 0 pwl(0 0 2n 0 2.05n {vdd})
Xdrv_a en_b en_req vdrv 0 sg13g2_inv_1
Xdrv_b en en_b vdrv 0 sg13g2_inv_1
Vsrc emf 0 sin(0 {amp} {fin} 0)
Rsource emf pin_in 50
Ibuf 0 ibuf 10u
Xbuf pin_in inj en ibuf vdd 0 inbuf_pulse

* injection gates and the modulus switch
XMG1 0 inj 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMG2 0 inj 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMG3 0 inj 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMG4 0 inj 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMG5 0 inj5 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPASSN inj5 vdd inj 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPASSP inj5 0 inj vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCW inj 0 cparasitic c=8f

.save v(inj) i(vdd)
.tran 5p 30n

.control
foreach f 3e9 3.25e9
  foreach a 0.15 0.3
    alterparam fin = $f
    alterparam amp = $a
    reset
    run
    meas tran inj_peak max v(inj) from=20n to=30n
    let half = inj_peak / 2
    meas tran width trig v(inj) val=half rise=70 targ v(inj) val=half fall=70
    meas tran supply avg i(vdd) from=20n to=30n
    let width_ps = 1e12 * width
    let supply_ua = -1e6 * supply
    echo "fin $f amp $a inj_peak $&inj_peak width_ps $&width_ps supply_ua $&supply_ua"
  end
end
quit
.endc
.end
