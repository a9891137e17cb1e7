Input buffer alone: INJ's and pulse_b's width at 3.0 GHz, for mismatch draws
* The pulse_former bench's source and load at 3.0 GHz and 300 mV at the pin. Prints the mean
* time a cycle that INJ spends above half of VDD and pulse_b below it, and INJ's lowest
* peak, over 10 ns after 22 ns.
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

.save v(inj) v(xbuf.pulse_b) v(vdd)
.tran 2p 32n

.control
run
meas tran supply_v avg v(vdd) from=22n to=32n
let half = supply_v / 2
let cycles = 30
let inj_high = v(inj) gt half
let gate_low = v(xbuf.pulse_b) lt half
meas tran inj_time integ inj_high from=22n to=32n
meas tran gate_time integ gate_low from=22n to=32n
meas tran inj_peak_v max v(inj) from=22n to=32n
let inj_width_ps = 1e12 * inj_time / cycles
let pulse_b_width_ps = 1e12 * gate_time / cycles

* the lowest of the pulses' peaks: the least of the maxima over each input cycle
let inj_low_peak_v = inj_peak_v
let k = 0
while k < 30
  let t0 = 22e-9 + k / 3e9
  let t1 = t0 + 1 / 3e9
  meas tran cycle_peak max v(inj) from=$&t0 to=$&t1
  if cycle_peak < inj_low_peak_v
    let inj_low_peak_v = cycle_peak
  end
  let k = k + 1
end
echo "inj_width_ps = $&inj_width_ps"
echo "pulse_b_width_ps = $&pulse_b_width_ps"
echo "inj_low_peak_v = $&inj_low_peak_v"
quit
.endc
.end
