* Five-stage current-starved ring with series injection

* One stage. The injection device sits in series with the pull-down, so a
* falling output waits for INJ high. The NBIAS device beside it is only a weak
* leak that keeps the ring running when INJ rests low.
.subckt ring_stage IN OUT INJ HOLDN HOLDP PBIAS NBIAS VDD VSS
* pull-up: starved, 3.4 um puts the tt bias inside both lock windows
XMSTARVEP pullup PBIAS VDD VDD sg13_lv_pmos w=3.4u l=0.26u ad=1.156p as=1.156p pd=7.48u ps=7.48u
* switch devices: the starving device, not these, sets the current
XMUP OUT IN pullup VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* pull-down: gated by INJ. The injection device is kept narrow, so an edge only
* completes near the top of the INJ swing, which widens the overlap of /4 and /5.
XMDOWN OUT IN pulldown VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMINJ pulldown INJ VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* leak: minimum width, so it stays a few percent of the pull-down
XMLEAK pulldown NBIAS VSS VSS sg13_lv_nmos w=0.15u l=0.26u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* off-state holds, minimum size
XMHOLDN OUT HOLDN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMHOLDP OUT HOLDP VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends ring_stage

.subckt ring INJ INJ5 EN PBIAS NBIAS TAP VDD VSS
* EN inverter for the holds, small: it drives only three minimum hold gates
XMENN enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMENP enb EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* Stage 1 drives TAP, which rises right after stage 5 falls, so a modulus
* change launched by OUT has most of a period to reach INJ5.
* Off, the nodes are held at 0 1 0 1 0. Only stage 1 disagrees with its input,
* and its pull-up is starved off, so nothing fights. On release one edge
* starts at stage 1 and runs round the ring.
X1 node5 TAP INJ enb VDD PBIAS NBIAS VDD VSS ring_stage
X2 TAP node2 INJ VSS EN PBIAS NBIAS VDD VSS ring_stage
X3 node2 node3 INJ enb VDD PBIAS NBIAS VDD VSS ring_stage
X4 node3 node4 INJ VSS EN PBIAS NBIAS VDD VSS ring_stage
X5 node4 node5 INJ5 enb VDD PBIAS NBIAS VDD VSS ring_stage

* wire loads, the loop-back from stage 5 is the long one
XCW1 TAP VSS cparasitic c=1.5f
XCW2 node2 VSS cparasitic c=1f
XCW3 node3 VSS cparasitic c=1f
XCW4 node4 VSS cparasitic c=1f
XCW5 node5 VSS cparasitic c=3f
XCWINJ INJ VSS cparasitic c=5f
XCWP PBIAS VSS cparasitic c=4f
XCWN NBIAS VSS cparasitic c=4f
.ends ring
