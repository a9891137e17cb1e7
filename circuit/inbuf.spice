* inbuf: AC-coupled self-biased inverter, squarers and edge-triggered pulse former
*
* Operating point at tt without input (inbuf_switch bench): gate and amp 0.646 V, foot
* 0.073 V, IBUF 0.550 V, 77 uA in all. At 3.0 GHz and 300 mV at the pin (pulse_former
* bench) it draws 428 uA, most of it in the INJ driver, and INJ pulses are 103 ps wide at
* half swing, 145 ps at ss_cold (139 ps at 3.25 GHz) and 70 ps at ff_hot.
.subckt inbuf IN INJ EN IBUF VDD VSS

* input coupling, about 100 fF, several times the gate's own load
XCC gate IN cap_cmim w=8u l=8u
* 90 um of rhigh keeps the high-pass corner below 60 MHz at ff_hot, where rhigh is lowest
XRF amp gate VSS rhigh w=0.5u l=90u b=0

* gain stage
* A self-biased inverter, so its output sits at the squarer's trip point at every corner.
* The footer copies the 10 uA at IBUF eight times and caps the stage near 80 uA at tt and
* ff. At ss_cold the inverter sits near threshold and limits itself to a few uA without
* input, which is why it gives no pulse from 150 mV there.
XMN1 amp gate foot VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XMP1 amp gate vdd_gated VDD sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMD IBUF IBUF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMFT foot IBUF VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* 6 x 6 um holds the footer's node at 3 GHz, so both devices of the stage give gain
XCFT foot VSS cap_cmim w=6u l=6u

* power gating of the gain stage
* 10 um header for a few mV of drop; no decoupling behind it, because one there showed as
* gain peaking near 1 GHz
XMH vdd_gated en_b VDD VDD sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u
XMVC vdd_gated en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMIC IBUF en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMFC foot en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* holds amp low while disabled, so the squarers rest and INJ stays low
XMAC amp en_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* squarers, the first with the gain stage's N to P ratio so its trip point matches the bias
* The second's 0.7 um NMOS ends edge about 10 ps sooner at ss_cold, so the delay line is
* back high before the next edge up to 3.25 GHz there: on the gate of 65332f8 INJ at
* ss_cold and 3.25 GHz was 89 ps with 0.81 V peak at 0.5 um and 130 ps at 0.7 um
* (pulse_former bench).
XMS1N square amp VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMS1P square amp VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMS2N edge square VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMS2P edge square VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* pulse delay
* Each inverter is weak for the edge that ends the pulse (0.45 to 0.6 um) and strong for
* the recovery (1 um), so delay_b is back high within a half cycle even at ss_cold. The weak
* devices follow gate speed, which widens the window at ss and narrows it at ff as the ring
* needs. XMD3N sets the width at tt, where the widest mismatch samples must stay inside the
* ring's /5 window: at 0.52 um the widest sample of the draw bench (64) was 126.6 ps wide,
* a few ps inside the nominal ring's wide edge at code 1, while /5 at ss_cold and 3.15 GHz
* still failed from 280 mV as at 0.6 um (mc_top, lock_top).
XMD1N delay_1 edge VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XMD1P delay_1 edge VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMD2N delay_2 delay_1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMD2P delay_2 delay_1 VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u
XMD3N delay_b delay_2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMD3P delay_b delay_2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* pulse gate, pulse_b = not (edge and delay_b)
* The edge side stays small, because the squarers can drive no more at ss_cold. The delay_b
* side is twice as strong, so pulse_b ends sharply. XMAP1 is 0.2 um: at tt edge falls 75 ps
* after delay_b, which ends the pulse, while at ss_cold it falls 10 ps after, and a strong
* XMAP1 speeds the end there. Against 0.5 um it widens INJ by 15 ps at ss_cold and 3.15 GHz
* and by 2 ps at tt (pulse_former bench), which holds /5 there on the ring's top code. With
* mismatch INJ's width spreads about twice as far as pulse_b's (sigma 6.0 against 3.0 ps at
* tt, pulse_spread bench).
XMAN1 pulse_b edge and_mid VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMAN2 and_mid delay_b VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMAP1 pulse_b edge VDD VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u
XMAP2 pulse_b delay_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* INJ driver, tapered about 2.5x into the injection gates, modulus switch and wire
* The first stage is 0.7/1.4 um, so pulse_1 swings nearly to the rail inside the pulse.
XMI1N pulse_1 pulse_b VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMI1P pulse_1 pulse_b VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u
XMI2N pulse_2 pulse_1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMI2P pulse_2 pulse_1 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMIN INJ pulse_2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
XMIP INJ pulse_2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u

* start-up switch across RF
* The PMOS is 25 % wider than the NMOS so their channel charge roughly cancels when the
* switch opens. A kick on the gate is multiplied by the stage gain and then decays only at
* the high-pass corner.
XSN amp close gate VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSP amp close_b gate VDD sg13_lv_pmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u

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
