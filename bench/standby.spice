Trim DAC supply current with EN low
* The DAC with the input buffer's IBUF diode as its load, EN held low through a kit
* inverter pair, and IREF drawn by the 10 uA reference. IREF's current comes from VDD
* through the reference diode, so the supply current is the bias's whole standby draw.
.param code=4
.options method=gear reltol=1e-4
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Ven_req en_req 0 0
Xdrv_a en_b en_req vdrv 0 sg13g2_inv_1
Xdrv_b en en_b vdrv 0 sg13g2_inv_1
Vt2 trim2 0 {vdd * floor(code / 4)}
Vt1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vt0 trim0 0 {vdd * (code - 2 * floor(code / 2))}
Iref iref 0 10u
Xdac iref en trim2 trim1 trim0 pbias nbias ibuf vdd 0 trimdac
XMIBUF ibuf ibuf 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Xcore inj mc en pbias nbias tap vdd 0 core
Vinj inj 0 0
Vmc mc 0 0

.control
foreach c 0 4 7
  alterparam code = $c
  reset
  op
  let standby_ua = -1e6 * i(vdd)
  echo "standby_ua_code$c = $&standby_ua"
end
quit
.endc
.end
