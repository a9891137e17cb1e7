* Trim DAC: binary current legs mirrored from IREF, bias outputs for the starved ring
.subckt trimdac IREF EN TRIM2 TRIM1 TRIM0 PBIAS NBIAS IBUF VDD VSS

* enable and leg select
XMENBP en_b EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic size
XMENBN en_b EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic size
XMSEL0P sel0_b TRIM0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic size
XMSEL0N sel0_b TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic size
XMSEL1P sel1_b TRIM1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic size
XMSEL1N sel1_b TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic size
XMSEL2P sel2_b TRIM2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic size
XMSEL2N sel2_b TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic size

* reference diode, 8 units of 1.25 uA
* A unit is a 5/0.5 um finger, short L keeps the leg channel charge small. Each group of
* units is one device with a finger a unit, whose mismatch the kit scales by its whole
* area, as it would the sum of separate units.
XMREF IREF IREF VDD VDD sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u

* The trim legs' gates sit behind a filter, so the buffer leg's switching at enable does
* not reach NBIAS. No DC flows in it.
XRREF IREF iref_dac VSS rhigh w=0.5u l=34u b=0 ; about 100 kohm, with the legs' gates about 20 ns

* The legs and both diodes stay biased while EN is low, so NBIAS and the PBIAS diode
* hold their operating points and only the ring's PBIAS net moves at enable. This costs
* I_dac and I_dac/2 while disabled.
* leg base, 3 units of the reference
XMBASE legbase iref_dac VDD VDD sg13_lv_pmos w=15u l=0.5u ng=3 ad=3.6p as=3.6p pd=21.44u ps=21.44u
XMSWBASE NBIAS VSS legbase VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; always on, gives the base the trim legs' drop

* buffer bias leg, 8 units (10 uA), sourced into the input buffer's mirror at IBUF
XMBUF legbuf IREF VDD VDD sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
XMSWBUF IBUF en_b legbuf VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; open while disabled

* leg t0, 1 unit
XMT0 legt0 iref_dac VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XMSWT0 NBIAS sel0_b legt0 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; few mV drop at 10 uA

* leg t1, 2 units
XMT1 legt1 iref_dac VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
XMSWT1 NBIAS sel1_b legt1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; few mV drop at 10 uA

* leg t2, 4 units
XMT2 legt2 iref_dac VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
XMSWT2 NBIAS sel2_b legt2 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; few mV drop at 10 uA

* The buffer leg's switch pulls charge out of IREF as its drain falls from VDD, and the
* buffer's footer copies the dip. The capacitor puts back about 2 fF a unit from EN.
* 3 um was set with the startup bench over the five corners and the ten crossings.
XCCOMPBUF IREF EN cap_cmim w=3u l=3u

* NBIAS diode and the half copy into the PBIAS diode
* The NBIAS diode carries I_dac, and four of its units (MNS) copy I_dac/2 into the PBIAS
* diode, which the starving devices copy about 27 times over. At tt (dac_load bench,
* schematic) a stage's 8/0.26 um starving PMOS at mid-rail carries 50 uA at code 0,
* 120 uA at code 4 and 172 uA at code 7.
* 0.75/3.7 um fingers, long for matching, 8 make 22 um2
XMND NBIAS NBIAS VSS VSS sg13_lv_nmos w=6u l=3.7u ng=8 ad=1.14p as=1.365p pd=9.04u ps=11.14u
XMNS pdiode NBIAS VSS VSS sg13_lv_nmos w=3u l=3.7u ng=4 ad=0.57p as=0.795p pd=4.52u ps=6.62u
XMPD pdiode pdiode VDD VDD sg13_lv_pmos w=4.4u l=5u ng=1 ad=1.496p as=1.496p pd=9.48u ps=9.48u ; 22 um2 for matching, carries I_dac/2

* reservoirs
* Both diode nodes stay biased, so extra gate area costs no settling at enable. It shrinks
* the steps that the precharge and its switches leave on them.
XMCAPN VDD NBIAS VDD VDD sg13_lv_pmos w=20u l=5u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u ; inverted at every code
XMCAPP VDD pdiode VDD VDD sg13_lv_pmos w=10u l=5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u ; inverted at every code

* enable sequence
* PRE runs from EN for 2.2 to 2.9 ns and precharges PBIAS, then ON joins PBIAS to the diode.
* The delay is a copy of IREF charging the node's own capacitance, because an RC delay of
* rhigh stretched 3 times from ff_hot to ss_cold. The copy has its own filter and
* capacitor, since its drain swings with the ramp and would otherwise move IREF.
XRDLYREF IREF iref_dly VSS rhigh w=0.5u l=34u b=0 ; about 100 kohm
XCDLYREF iref_dly VDD cap_cmim w=10u l=10u ; keeps the ramp current as the drain swings
XMDLYI dly iref_dly VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u ; 4 units, 5 uA, flows into the reset while disabled
XMDLYRST dly en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic size
XMDLYP dly_b dly VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic size
XMDLYN dly_b dly VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic size
XMDLYDP dly_late dly_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic size
XMDLYDN dly_late dly_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic size
XMONPA on_b EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic size
XMONPB on_b dly_late VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic size
XMONNA on_b EN on_m VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic size
XMONNB on_m dly_late VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic size
XMONIP on on_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic size
XMONIN on on_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic size
XMPREPA pre_m en_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic size
XMPREPB pre on pre_m VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic size
XMPRENA pre en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic size
XMPRENB pre on VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic size
XMPREIP pre_b pre VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic size
XMPREIN pre_b pre VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic size
* The sink follows PRE two gates late, so the fast diode is cut off from PBIAS before its
* current stops.
XMPRELP pre_late pre_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic size
XMPRELN pre_late pre_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic size
XMPRELIP pre_late_b pre_late VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic size
XMPRELIN pre_late_b pre_late VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic size
* The clamp waits for the join to open, so it never pulls on the diode. The precharge
* switch stays open while disabled for the same reason, since the fast node sits at VDD.
XMCLPA clamp_m EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic size
XMCLPB clamp on clamp_m VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic size
XMCLNA clamp EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic size
XMCLNB clamp on VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic size
XMCLIP clamp_b clamp VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic size
XMCLIN clamp_b clamp VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic size

* pull pulse, about 0.5 ns from EN
XRPULL EN pull_dly VSS rhigh w=0.5u l=10u b=0 ; with 20 fF, 0.5 ns
XCPULL pull_dly VSS cap_cmim w=3.65u l=3.65u ; pull delay
XMPULLPA pull_m en_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic size
XMPULLPB pull pull_dly pull_m VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic size
XMPULLNA pull en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic size
XMPULLNB pull pull_dly VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic size

* PBIAS precharge
* During PRE a fast diode at the starving devices' L, carrying 16 times the PBIAS diode's
* current, sets PBIAS to within about 25 mV of the diode's voltage at every corner and
* code. At the join the PBIAS diode's far larger gate takes that error down several
* times and then corrects it over some tens of ns.
XMPULL PBIAS pull VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; lands PBIAS below its target at every corner
XMFD fast PBIAS VDD VDD sg13_lv_pmos w=4u l=0.26u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; gate on PBIAS, so the switches stay out of the loop
XMFS fast_sink NBIAS VSS VSS sg13_lv_nmos w=13u l=1u ng=2 ad=2.47p as=4.42p pd=13.76u ps=27.36u ; 64 NBIAS units of current, short L keeps its gate charge small
XMFSW fast pre_late fast_sink VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; drain side, so the sink's gate moves only its overlap
* The sink lifts NBIAS by its drain overlap as PRE closes its switch, and lowers it as PRE
* opens. The capacitor from pre_late_b puts the opposite charge on NBIAS.
XCCOMPN NBIAS pre_late_b cap_cmim w=2u l=2u
XMPRECN PBIAS pre fast VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; carries the precharge current
XMPRECP PBIAS pre_b fast VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; carries the precharge current

* join and clamp
XMJOINN PBIAS on pdiode VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; the pair passes 0.3 to 0.85 V
XMJOINP PBIAS on_b pdiode VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; the pair passes 0.3 to 0.85 V
XMCLP PBIAS clamp_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds PBIAS at VDD
.ends
