* Five-stage current-starved ring with series injection

* One stage. The injection device sits in series with the pull-down, so a falling output
* waits for INJ high. The NBIAS device beside it is a weak leak that keeps the ring running
* while INJ rests low. Every stage drives a sense inverter: stage 1's is the tap, and the
* others' are equal dummy loads.
.subckt ring_stage IN OUT INJ HOLDN HOLDP SENSE PBIAS NBIAS VDD VSS
* starved pull-up: 8 um carries 50 to 172 uA over the codes at tt, 67 uA at the recorded
* code 1, with its drain at mid-rail (dac_load bench, schematic)
XMSTARVEP pullup PBIAS VDD VDD sg13_lv_pmos w=8u l=0.26u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMUP OUT IN pullup VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* gated pull-down: 2 um injection device so a fall completes inside a 120 ps window at ss_cold
* Its two fingers share the drain, 0.38 against 0.68 um2 of junction on the pulldown node. A
* stage armed in the tail of a pulse shares that node's charge with its output, and the smaller
* share keeps it from falling in that pulse.
XMDOWN OUT IN pulldown VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMINJ pulldown INJ VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
* leak, a few percent of the pull-down
XMLEAK pulldown NBIAS VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* off-state holds
XMHOLDN OUT HOLDN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMHOLDP OUT HOLDP VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* sense inverter, 2x PMOS puts its trip point near VDD/2
XMSENSEN SENSE OUT VSS VSS sg13_lv_nmos w=0.22u l=0.13u ng=1 ad=0.0748p as=0.0748p pd=1.12u ps=1.12u
XMSENSEP SENSE OUT VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 ad=0.1496p as=0.1496p pd=1.56u ps=1.56u
.ends ring_stage

.subckt ring INJ INJ5 EN PBIAS NBIAS TAP VDD VSS
* EN inverter for the holds
XMENN en_b EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMENP en_b EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* Off, the nodes are held at 0 1 0 1 0. Only stage 1 disagrees with its input, and its
* pull-up is starved off, so nothing fights. On release one edge starts at stage 1 and
* runs round the ring. TAP is stage 1's sense output, so it falls as node1 rises, right
* after stage 5 falls, and a modulus change launched by OUT has most of a period to reach
* INJ5.
X1 node5 node1 INJ en_b VDD TAP PBIAS NBIAS VDD VSS ring_stage
X2 node1 node2 INJ VSS EN sense2 PBIAS NBIAS VDD VSS ring_stage
X3 node2 node3 INJ en_b VDD sense3 PBIAS NBIAS VDD VSS ring_stage
X4 node3 node4 INJ VSS EN sense4 PBIAS NBIAS VDD VSS ring_stage
X5 node4 node5 INJ5 en_b VDD sense5 PBIAS NBIAS VDD VSS ring_stage

* End-of-row dummies in the layout, tied off so that every node has a level and no current
* flows: pull-up starved on with its input high, leak on, injection and holds off.
XDUMMY1 VDD dummy1_out VSS VSS VDD dummy1_sense VSS VDD VDD VSS ring_stage
XDUMMY2 VDD dummy2_out VSS VSS VDD dummy2_sense VSS VDD VDD VSS ring_stage
.ends ring
