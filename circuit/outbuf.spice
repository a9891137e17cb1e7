* Output buffer: squares the ring tap and drives the flip-flop clock pin
.subckt outbuf TAP OUT EN VDD VSS

* squaring chain
* The ring's sense inverter on stage 1 is the chain's first stage.
XMN2 SQ2 TAP VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; fanout of about 3
XMP2 SQ2 TAP VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; fanout of about 3
XMN3 SQ3 SQ2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; drives the output NOR
XMP3 SQ3 SQ2 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; drives the output NOR

* enable, OUT = nor(SQ3, ENB)
XMNE ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; static
XMPE ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; static
XMNO1 OUT SQ3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; falling edge about 20 ps into the clock pin
XMNO2 OUT ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; only holds OUT low when disabled
XMPO2 NORM ENB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; series pair, 4x to match the NMOS edge
XMPO1 OUT SQ3 NORM VDD sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; series pair, 4x to match the NMOS edge
XMNORM NORM ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; holds the stack node at VSS when disabled
.ends
