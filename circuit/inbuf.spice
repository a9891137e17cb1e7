* inbuf: AC-coupled self-biased inverter driving the injection gates
.subckt inbuf IN INJ EN VDD VSS

* input coupling
* 11 x 11 um (about 180 fF), several times the gate node's own capacitance so little signal is lost in the divider.
* The bottom plate goes to IN because the 50 ohm source can drive its substrate parasitic.
XCC gate IN cap_cmim w=11u l=11u

* feedback resistor
* 90 um of rhigh keeps the high-pass corner near 40 MHz at ff_hot, where rhigh is lowest
XRF INJ gate VSS rhigh w=0.5u l=90u b=0

* gain stage
* 6.5/13 um sets the self-biased current near 150 uA at tt, which keeps the supply current under 200 uA at full input
XMN INJ gate VSS VSS sg13_lv_nmos w=6.5u l=0.13u ad=2.21p as=2.21p pd=13.68u ps=13.68u
XMP INJ gate vdd_gated vdd_gated sg13_lv_pmos w=13u l=0.13u ad=4.42p as=4.42p pd=26.68u ps=26.68u

* power gating
* header is wide for a small drop, and 0.18 um long to keep ff_hot leakage well under 100 nA
XMH vdd_gated en_n VDD VDD sg13_lv_pmos w=20u l=0.18u ad=6.8p as=6.8p pd=40.68u ps=40.68u
* 10 x 10 um decoupling keeps the header out of the signal path at 3 GHz
XCV vdd_gated VSS cap_cmim w=10u l=10u
* minimum clamps, they only hold DC levels while disabled
XMV vdd_gated en_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMPD INJ en_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* start-up switch across the feedback resistor
* The PMOS is made 25 % wider than the NMOS so their charge roughly cancels when the switch opens.
* A net kick on the gate node would be multiplied by the stage gain and then decay only at the high-pass corner.
XSN INJ close gate VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSP INJ close_n gate VDD sg13_lv_pmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u

* enable inverter
* sized to switch the header gate in about 100 ps
XEN en_n EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XEP en_n EN VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* start-up delay
* The 0.3/5 um NMOS discharges a 4 x 4 um MIM cap, giving about 2.7 ns at tt and 3.4 ns at ss_cold (inbuf_switch bench).
* ss_cold needs the longer time because the switch is weakest there at mid-rail.
XD1N delay_ramp EN VSS VSS sg13_lv_nmos w=0.3u l=5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* minimum PMOS, it only recharges the ramp while disabled
XD1P delay_ramp EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCD delay_ramp VSS cap_cmim w=4u l=4u
* small inverter, it squares up the ramp
XD2N en_late delay_ramp VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XD2P en_late delay_ramp VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* switch control
* close = not (EN and en_late), small logic devices
XNA1 close EN nand_mid VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNA2 nand_mid en_late VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNA3 close EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNA4 close en_late VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCIN close_n close VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCIP close_n close VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

.ends inbuf
