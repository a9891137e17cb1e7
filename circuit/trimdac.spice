* Trim DAC: binary current legs mirrored from IREF, bias outputs for the starved ring
.subckt trimdac IREF EN TRIM2 TRIM1 TRIM0 PBIAS NBIAS IBUF VDD VSS

* enable and leg select
XMENBP ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic size
XMENBN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic size
XMSEL0PA SEL0B EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic size
XMSEL0PB SEL0B TRIM0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic size
XMSEL0NA SEL0B EN SEL0M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic size
XMSEL0NB SEL0M TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic size
XMSEL0IP SEL0 SEL0B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic size
XMSEL0IN SEL0 SEL0B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic size
XMSEL1PA SEL1B EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic size
XMSEL1PB SEL1B TRIM1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic size
XMSEL1NA SEL1B EN SEL1M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic size
XMSEL1NB SEL1M TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic size
XMSEL1IP SEL1 SEL1B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic size
XMSEL1IN SEL1 SEL1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic size
XMSEL2PA SEL2B EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic size
XMSEL2PB SEL2B TRIM2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic size
XMSEL2NA SEL2B EN SEL2M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic size
XMSEL2NB SEL2M TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic size
XMSEL2IP SEL2 SEL2B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic size
XMSEL2IN SEL2 SEL2B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic size

* reference diode, 8 units of 1.25 uA
XMREF0 IREF IREF VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; 2.5 um2 unit, short L keeps the leg channel charge small
XMREF1 IREF IREF VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; 2.5 um2 unit, short L keeps the leg channel charge small
XMREF2 IREF IREF VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; 2.5 um2 unit, short L keeps the leg channel charge small
XMREF3 IREF IREF VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; 2.5 um2 unit, short L keeps the leg channel charge small
XMREF4 IREF IREF VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; 2.5 um2 unit, short L keeps the leg channel charge small
XMREF5 IREF IREF VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; 2.5 um2 unit, short L keeps the leg channel charge small
XMREF6 IREF IREF VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; 2.5 um2 unit, short L keeps the leg channel charge small
XMREF7 IREF IREF VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; 2.5 um2 unit, short L keeps the leg channel charge small

* leg base, 3 units
XMBASE0 LEGBASE IREF VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; reference unit
XMBASE1 LEGBASE IREF VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; reference unit
XMBASE2 LEGBASE IREF VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; reference unit
XMSWBASE NBIAS ENB LEGBASE VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; few mV drop at 10 uA

* buffer bias leg, 8 units (10 uA), sourced into the input buffer's mirror at IBUF
XMBUF0 LEGBUF IREF VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; reference unit
XMBUF1 LEGBUF IREF VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; reference unit
XMBUF2 LEGBUF IREF VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; reference unit
XMBUF3 LEGBUF IREF VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; reference unit
XMBUF4 LEGBUF IREF VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; reference unit
XMBUF5 LEGBUF IREF VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; reference unit
XMBUF6 LEGBUF IREF VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; reference unit
XMBUF7 LEGBUF IREF VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; reference unit
XMSWBUF IBUF ENB LEGBUF VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; open while disabled

* leg t0, 1 unit
XMT00 LEGT0 IREF VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; reference unit
XMSWT0 NBIAS SEL0B LEGT0 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; few mV drop at 10 uA

* leg t1, 2 units
XMT10 LEGT1 IREF VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; reference unit
XMT11 LEGT1 IREF VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; reference unit
XMSWT1 NBIAS SEL1B LEGT1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; few mV drop at 10 uA

* leg t2, 4 units
XMT20 LEGT2 IREF VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; reference unit
XMT21 LEGT2 IREF VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; reference unit
XMT22 LEGT2 IREF VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; reference unit
XMT23 LEGT2 IREF VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; reference unit
XMSWT2 NBIAS SEL2B LEGT2 VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; few mV drop at 10 uA

* Closing the legs pulls charge out of IREF as their drains fall from VDD.
* Each leg puts back about 1.16 fF per unit from its own rising select, so the
* correction follows the code.
XCCOMPBASE IREF EN cap_cmim w=1.52u l=1.52u ; 3 x 1.16 fF
XCCOMPT0 IREF SEL0 cap_cmim w=1.14u l=1.14u ; 1 x 1.16 fF, the smallest MIM (1.95 fF)
XCCOMPT1 IREF SEL1 cap_cmim w=1.24u l=1.24u ; 2 x 1.16 fF
XCCOMPT2 IREF SEL2 cap_cmim w=1.76u l=1.76u ; 4 x 1.16 fF
* The buffer leg needs more, about 1.9 fF a unit, because the buffer's footer copies it and
* the gain stage's bias follows; 3.2 um was set with the startup bench at tt.
XCCOMPBUF IREF EN cap_cmim w=3.2u l=3.2u

* NBIAS diode and the half copy into the PBIAS diode
* The NBIAS diode carries I_dac, and four of its units (MNS) copy I_dac/2 into the PBIAS
* diode, which the starving devices copy about 25 times over. At tt (dac_load bench,
* schematic) a stage's 8/0.26 um starving PMOS at mid-rail carries 50 uA at code 0,
* 120 uA at code 4 and 172 uA at code 7, and the DAC draws 26 to 40 uA with the reference
* and the buffer leg.
XMND0 NBIAS NBIAS VSS VSS sg13_lv_nmos w=0.75u l=3.7u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; long for matching, 8 units make 22 um2
XMND1 NBIAS NBIAS VSS VSS sg13_lv_nmos w=0.75u l=3.7u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; long for matching, 8 units make 22 um2
XMND2 NBIAS NBIAS VSS VSS sg13_lv_nmos w=0.75u l=3.7u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; long for matching, 8 units make 22 um2
XMND3 NBIAS NBIAS VSS VSS sg13_lv_nmos w=0.75u l=3.7u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; long for matching, 8 units make 22 um2
XMND4 NBIAS NBIAS VSS VSS sg13_lv_nmos w=0.75u l=3.7u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; long for matching, 8 units make 22 um2
XMND5 NBIAS NBIAS VSS VSS sg13_lv_nmos w=0.75u l=3.7u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; long for matching, 8 units make 22 um2
XMND6 NBIAS NBIAS VSS VSS sg13_lv_nmos w=0.75u l=3.7u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; long for matching, 8 units make 22 um2
XMND7 NBIAS NBIAS VSS VSS sg13_lv_nmos w=0.75u l=3.7u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; long for matching, 8 units make 22 um2
XMNS0 PBIAS NBIAS VSS VSS sg13_lv_nmos w=0.75u l=3.7u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; NBIAS diode unit
XMNS1 PBIAS NBIAS VSS VSS sg13_lv_nmos w=0.75u l=3.7u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; NBIAS diode unit
XMNS2 PBIAS NBIAS VSS VSS sg13_lv_nmos w=0.75u l=3.7u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; NBIAS diode unit
XMNS3 PBIAS NBIAS VSS VSS sg13_lv_nmos w=0.75u l=3.7u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u ; NBIAS diode unit
XMPD PBIAS PBIAS VDD VDD sg13_lv_pmos w=4.4u l=5u ng=1 ad=1.496p as=1.496p pd=9.48u ps=9.48u ; 22 um2 for matching, carries I_dac/8

* start-up pulses
* PULL is about 0.5 ns wide and drags PBIAS down from VDD, KICK is about 4 ns wide.
XRPULL EN PULLDLY VSS rhigh w=0.5u l=10u b=0 ; with 20 fF, 0.5 ns
XCPULL PULLDLY VSS cap_cmim w=3.65u l=3.65u ; pull delay
XMPULLP1 PULLM ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic size
XMPULLP2 PULL PULLDLY PULLM VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic size
XMPULLN1 PULL ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic size
XMPULLN2 PULL PULLDLY VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic size
XRKICK EN KICKDLY VSS rhigh w=0.5u l=34u b=0 ; about 100 kohm, with 42 fF, 4 ns
XCKICK KICKDLY VSS cap_cmim w=5.29u l=5.29u ; kick delay
XMKDLYP KICKDLYB KICKDLY VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic size
XMKDLYN KICKDLYB KICKDLY VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic size
XMKICKPA KICKB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic size
XMKICKPB KICKB KICKDLYB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic size
XMKICKNA KICKB EN KICKM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic size
XMKICKNB KICKM KICKDLYB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic size
XMKICKIP KICK KICKB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic size
XMKICKIN KICK KICKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic size

* PBIAS kick
* While KICK is high a six-times copy of the PBIAS branch (diode MKD, sink MKS) sits on
* PBIAS and drives it most of the way to its target. Its 1 um devices do not track the
* 5 um diode exactly, so the diode itself settles the last tens of mV (bias_settle bench).
* At release the drain switch and both gate switches open together, so the copy's
* channel charge stays off PBIAS.
XMPULL PBIAS PULL VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; about 0.3 mA, pulls PBIAS below its target in 0.5 ns
XMPULLBP PULLB PULL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; logic size
XMPULLBN PULLB PULL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; logic size
XMPUSH NBIAS PULLB VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u ; lifts NBIAS near its target in the same 0.5 ns
XMKD KX KPG VDD VDD sg13_lv_pmos w=5u l=1u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; six times the PBIAS diode current at its Vsg
XMKS KX KNG VSS VSS sg13_lv_nmos w=4.6u l=1u ng=1 ad=1.564p as=1.564p pd=9.88u ps=9.88u ; 24 NBIAS units of current
XMKXN KX KICK PBIAS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; carries the kick current
XMKXP KX KICKB PBIAS VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; carries the kick current
XMKPN KPG KICK PBIAS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; fast enough to track PBIAS
XMKPP KPG KICKB PBIAS VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; fast enough to track PBIAS
XMKNN KNG KICK NBIAS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; fast enough to track NBIAS
XMKNP KNG KICKB NBIAS VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; fast enough to track NBIAS
XMKXOFF KX KICK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; holds KX between kicks
XMKPOFF KPG KICK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; holds MKD off
XMKNOFF KNG KICKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; holds MKS off

* off-state clamps
XMCLN NBIAS ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; holds NBIAS at VSS
XMCLP PBIAS EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds PBIAS at VDD
.ends
