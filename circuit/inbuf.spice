* inbuf: AC-coupled self-biased inverter, squarer and edge-triggered pulse former
*
* Operating point at tt with no input, from the inbuf_switch bench of signoff/blocks.toml:
* IBUF 0.550 V, gate_n 0.549 V, gate_p 0.652 V, amp 0.650 V, square 0.611 V. The gain stage
* carries 40 uA (four times the IBUF diode). The buffer draws 90 uA in all, because without
* an input the squarers sit at their trip points. The switches open 3.2 ns after EN.
.subckt inbuf IN INJ EN IBUF VDD VSS

* input coupling
* The PMOS gate takes the pin through 8 x 8 um (about 100 fF). The NMOS gate is coupled from
* the PMOS gate, not from the pin, so its capacitor holds only the 0.1 V between the two gate
* biases and charges within the start-up window from the 10 uA reference.
XCCP gate_p IN cap_cmim w=8u l=8u
XCCN gate_n gate_p cap_cmim w=4u l=4u

* gain stage bias
* The NMOS copies the reference diode four times (40 uA at every corner). The PMOS biases
* itself through RF, so the stage sits at the PMOS's Vsg for that current and needs no
* headroom for a stacked current source, which a plain self-biased inverter lacks at ss_cold.
XMD IBUF IBUF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 45 um of rhigh with the 24 fF above keeps the NMOS path's corner near 40 MHz at ff_hot
XRB gate_n IBUF VSS rhigh w=0.5u l=45u b=0
* 90 um of rhigh keeps the high-pass corner below 60 MHz at ff_hot, where rhigh is lowest
XRF amp gate_p VSS rhigh w=0.5u l=90u b=0

* gain stage
XMNA amp gate_n VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMPA amp gate_p vdd_gated VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* power gating
* The header carries the gain stage and the first squarer. It is wide for a small drop and
* has no decoupling capacitor, because a capacitor behind it makes the PMOS's degeneration
* fall with frequency, which showed as 2 dB of gain peaking near 1 GHz.
XMH vdd_gated en_b VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u
XMVC vdd_gated en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIC IBUF en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMAC amp en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMSC square en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* first squarer
* AC coupled and self-biased, so its trip point is its own bias at every corner. The gain
* stage's output sits at VDD minus the PMOS's Vsg, 0.41 V at ss_cold and 0.88 V at ff_hot,
* too far from a logic trip point for DC coupling. CC2 is small and RF2 short, because the
* squarer's Miller input resistance seen through CC2 loads the gain stage and showed as
* peaking below 300 MHz with a larger CC2.
XCC2 square_in amp cap_cmim w=3u l=3u
XRF2 square square_in VSS rhigh w=0.5u l=40u b=0
XMS1N square square_in VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMS1P square square_in vdd_gated VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u

* second squarer, rises at the input's rising crossing
XMS2N edge square VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMS2P edge square VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* pulse delay
* Three small inverters, so the window follows the gate speed of the corner. A stack of
* minimum NMOS devices was tried first and was far too slow at ss_cold.
XMD1N delay_1 edge VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMD1P delay_1 edge VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMD2N delay_2 delay_1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMD2P delay_2 delay_1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMD3N delay_b delay_2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMD3P delay_b delay_2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* pulse gate, pulse_b = not (edge and delay_b)
* 2 um series NMOS pull the driver's 13 fF of gate down within a few tens of ps
XMAN1 pulse_b edge and_mid VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMAN2 and_mid delay_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMAP1 pulse_b edge VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMAP2 pulse_b delay_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* INJ driver, about 30 fF of injection gates, modulus switch and wire
XMIN INJ pulse_b VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2 ad=0.475p as=0.85p pd=3.26u ps=6.36u
XMIP INJ pulse_b VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u

* start-up switches across RF, RB and RF2
* The PMOS across RF is 25 % wider than the NMOS so their channel charge roughly cancels
* when the switch opens. A kick on gate_p is multiplied by the stage gain and then decays
* only at the high-pass corner.
XSN amp close gate_p VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSP amp close_b gate_p VDD sg13_lv_pmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u
XSBN IBUF close gate_n VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSBP IBUF close_b gate_n VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSSN square close square_in VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* enable inverter
XEN en_b EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XEP en_b EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* start-up delay
* The 0.3/5 um NMOS discharges a 4.5 x 4.5 um MIM cap, about 3 ns at tt and longer at
* ss_cold, where the switches are weakest at mid-rail.
XD1N delay_ramp EN VSS VSS sg13_lv_nmos w=0.3u l=5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XD1P delay_ramp EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCD delay_ramp VSS cap_cmim w=4.5u l=4.5u
XD2N en_late delay_ramp VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XD2P en_late delay_ramp VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* switch control, close = not (EN and en_late)
XNA1 close EN nand_mid VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNA2 nand_mid en_late VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNA3 close EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNA4 close en_late VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCIN close_b close VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCIP close_b close VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

.ends inbuf
