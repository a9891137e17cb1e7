Input buffer with its pulse former: INJ window, swing and supply current
* The buffer alone, fed through 50 ohm at the harness's source gain for the corner, with the
* trim DAC's buffer leg as a 10 uA source into IBUF. INJ carries five 2 um injection gates,
* one of them through the modulus switch's transmission gate, and 6 fF of wire. Each case
* prints INJ's peak, its mean width at half of that peak, the INJ pulses per input cycle,
* the pin amplitude and the buffer's supply current, over 10 ns after 22 ns.
.param fin=3e9 amp=0.3
.include bench/source_gain.spice
.options method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Ven en_req 0 pwl(0 0 2n 0 2.05n {vdd})
Xdrv_a en_b en_req vdrv 0 sg13g2_inv_1
Xdrv_b en en_b vdrv 0 sg13g2_inv_1
Vsrc emf 0 sin(0 {source_gain * amp} {fin} 0)
Rsource emf pin_in 50
Ibuf 0 ibuf 10u
Xbuf pin_in inj en ibuf vdd 0 inbuf

* injection gates and the modulus switch
XMG1 0 inj 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMG2 0 inj 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMG3 0 inj 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMG4 0 inj 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMG5 0 inj5 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMPASSN inj5 vdd inj 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPASSP inj5 0 inj vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCW inj 0 cparasitic c=6f

.save v(inj) i(vdd) v(pin_in)
.tran 2p 32n

.control
foreach f 2.75e9 3e9 3.25e9
  foreach a 0.15 0.3
    alterparam fin = $f
    alterparam amp = $a
    reset
    run
    meas tran inj_peak max v(inj) from=22n to=32n
    let half = inj_peak / 2
    let above = v(inj) gt half
    meas tran high_time integ above from=22n to=32n
    let cycles = 10e-9 * $f
    let width_ps = 1e12 * high_time / cycles

    * pulses per cycle from the span of the rising crossings
    * A failed measure keeps its old value, so both start at -1 and a missing pulse
    * train prints a negative count.
    let count = floor(cycles) - 1
    let first_rise = -1
    let last_rise = -1
    meas tran first_rise when v(inj)=half rise=1 td=22n
    meas tran last_rise when v(inj)=half rise=$&count td=22n
    let per_cycle = (count - 1) / ((last_rise - first_rise) * $f)

    meas tran vpin_high max v(pin_in) from=22n to=32n
    meas tran vpin_low min v(pin_in) from=22n to=32n
    let vpin_mv = 500 * (vpin_high - vpin_low - abs(vpin_high + vpin_low))
    meas tran supply avg i(vdd) from=22n to=32n
    let supply_ua = -1e6 * supply
    echo "fin $f amp $a inj_peak $&inj_peak width_ps $&width_ps per_cycle $&per_cycle vpin_mv $&vpin_mv supply_ua $&supply_ua"
  end
end
quit
.endc
.end
