Trim DAC operating point at every code, with the ring's bias devices as loads
* One starving PMOS and one NBIAS leak of a ring stage, each with its drain held at
* mid-rail, show the currents that PBIAS and NBIAS set in the ring. EN is high.
.param code=0
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vt2 trim2 0 {vdd * floor(code / 4)}
Vt1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vt0 trim0 0 {vdd * (code - 2 * floor(code / 2))}
Iref iref 0 10u
Xdac iref en trim2 trim1 trim0 pbias nbias ibuf vdd 0 trimdac
* the input buffer's mirror diode on the buffer leg
XMIBUF ibuf ibuf 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

Vmid mid 0 {vdd / 2}
Vstarve vdd starve_s 0
XMSTARVE mid pbias starve_s vdd sg13_lv_pmos w=8u l=0.26u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
Vleak leak_s 0 0
XMLEAK mid nbias leak_s 0 sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* the DAC's own supply current: IREF, the legs, the buffer leg, the PBIAS branch and the logic
.control
foreach c 0 1 2 3 4 5 6 7
  alterparam code = $c
  reset
  op
  let dac_ua = 1e6 * (-i(vdd) - i(vstarve))
  let starve_ua = 1e6 * i(vstarve)
  let leak_ua = 1e6 * i(vleak)
  echo "code $c"
  print v(pbias) v(nbias) dac_ua starve_ua leak_ua
end
quit
.endc
.end
