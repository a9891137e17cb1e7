* Candidate input buffer with an edge-triggered pulse former, not yet in the top level
.subckt inbuf_pulse IN INJ EN IBUF VDD VSS

* input coupling
* One 8 x 8 um MIM (about 100 fF) for each gate, several times the gate's own load.
XCCN gate_n IN cap_cmim w=8u l=8u
XCCP gate_p IN cap_cmim w=8u l=8u

* first stage
* The NMOS copies ten times the 10 uA reference leg at IBUF, so the stage draws 100 uA at
* every corner, and the PMOS biases itself through RFA. 40 um of rhigh puts both high-pass
* corners near 40 MHz.
XMND IBUF IBUF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRB gate_n IBUF VSS rhigh w=0.5u l=40u b=0
XMNA amp_a gate_n VSS VSS sg13_lv_nmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMPA amp_a gate_p vdd_gated vdd_gated sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u
XRFA amp_a gate_p VSS rhigh w=0.5u l=40u b=0

* squaring inverters, tapered about 2x
XMS1N square amp_a VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMS1P square amp_a VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMS2N edge square VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMS2P edge square VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* holds amp_a high while disabled, so INJ rests low
XMCLA amp_a EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* pulse former
* INJ = edge and not(edge delayed), the delay one inverter loaded by a 0.5/0.5 um gate, so
* the window follows the gate speed of the corner (narrow at ff, wide at ss).
XMD3N delay_b edge VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMD3P delay_b edge VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMDC VSS delay_b VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* NAND, 3 um series NMOS so pulse_b falls within a few tens of ps into the driver's 12 um of gate
XMAN1 pulse_b edge and_mid VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMAN2 and_mid delay_b VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMAP1 pulse_b edge VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMAP2 pulse_b delay_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* INJ driver, about 30 fF of injection gates, switch and wire
XMIN INJ pulse_b VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMIP INJ pulse_b VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* power gating of the first stage, 20 um so the header drops a few mV at 100 uA
XMH vdd_gated en_b VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
XCV vdd_gated VSS cap_cmim w=10u l=10u
XMV vdd_gated en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* start-up switches across RB and RFA
XSBN IBUF close gate_n VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSAN amp_a close gate_p VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSAP amp_a close_b gate_p VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* enable inverter
XEN en_b EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XEP en_b EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* start-up delay
XD1N delay_ramp EN VSS VSS sg13_lv_nmos w=0.3u l=5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XD1P delay_ramp EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCD delay_ramp VSS cap_cmim w=4u l=4u
XD2N en_late delay_ramp VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XD2P en_late delay_ramp VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* switch control, close = nand(EN, en_late)
XNA1 close EN nand_mid VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNA2 nand_mid en_late VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNA3 close EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNA4 close en_late VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCIN close_b close VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCIP close_b close VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends inbuf_pulse
