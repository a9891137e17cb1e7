Pin load: the pin's peak over the source's emf peak at 2.85, 3.0 and 3.15 GHz, /5 locked
* The buffer's coupling capacitor and the kick-back of its gain stage pull the pin below the
* emf of the 50 ohm source by 0.5 to 1.6 %. make source-gain runs this at every corner and
* crossing and sets the harness's source gain from pin_ratio, the least of the three.
.param amp=0.3 f_one=2.85e9 f_two=3.0e9 f_three=3.15e9 f_four=3.15e9 t_one=30.01n t_two=50.01n t_three=1
.include bench/harness.spice
.include bench/steps.spice

Ven en_req 0 pwl(0 0 2.01n 0 2.05n {vdd})
Vmc mc_req 0 {vdd}

.save v(emf) v(pin_in) v(out)
.tran 20p 70.01n

* pin peak over the last 10 ns at each frequency, the lower of both polarities
.meas tran low_high max v(pin_in) from=20n to=30n
.meas tran low_low min v(pin_in) from=20n to=30n
.meas tran mid_high max v(pin_in) from=40n to=50n
.meas tran mid_low min v(pin_in) from=40n to=50n
.meas tran top_high max v(pin_in) from=60n to=70n
.meas tran top_low min v(pin_in) from=60n to=70n
.meas tran ratio_2850 param='min(low_high, -low_low) / (source_gain * amp)'
.meas tran ratio_3000 param='min(mid_high, -mid_low) / (source_gain * amp)'
.meas tran ratio_3150 param='min(top_high, -top_low) / (source_gain * amp)'
.meas tran pin_ratio param='min(min(ratio_2850, ratio_3000), ratio_3150)'
.end
