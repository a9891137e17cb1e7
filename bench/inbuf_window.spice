Input buffer: INJ window against the DC mean of the gain stage's input
* The pulse_former bench's buffer and load at 3.0 GHz. A DC current into the gain stage's gate
* flows out through RF and moves the gate's mean. For each current the bench prints the
* means of the gate and of the gain stage's output, and the window w, INJ's time above half
* of its peak over the input period. An edge-triggered window stays put while the mean moves.
.param fin=3e9 amp=0.3 shift=0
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
Ishift 0 xbuf.gate {shift}

* injection gates and the modulus switch
XMG1 0 inj 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMG2 0 inj 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMG3 0 inj 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMG4 0 inj 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMG5 0 inj5 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
XMPASSN inj5 vdd inj 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPASSP inj5 0 inj vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCW inj 0 cparasitic c=6f

.save v(inj) v(xbuf.gate) v(xbuf.amp)
.tran 2p 40n

.control
foreach current -400n -200n 0 200n 400n
  alterparam shift = $current
  reset
  run
  meas tran gate_mean avg v(xbuf.gate) from=30n to=40n
  meas tran amp_mean avg v(xbuf.amp) from=30n to=40n
  meas tran inj_peak max v(inj) from=30n to=40n
  let half = inj_peak / 2
  let above = v(inj) gt half
  meas tran high_time integ above from=30n to=40n
  let w = high_time / 10e-9
  echo "shift $current gate_mean $&gate_mean amp_mean $&amp_mean inj_peak $&inj_peak w $&w"
end
quit
.endc
.end
