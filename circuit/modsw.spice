* Modulus switch for stage 5

.subckt modsw INJ MC INJ5 VDD VSS
* MC inverter, small: it drives only the 2 um PMOS of the gate
XMMCN mcb MC VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMMCP mcb MC VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* transmission gate, sized so INJ5 follows INJ within a few ps at 3 GHz
XMPASSN INJ5 MC INJ VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPASSP INJ5 mcb INJ VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* With MC low INJ5 is held high, so stage 5's injection device is simply on
* and the stage is a plain inverter.
XMHOLD INJ5 MC VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends modsw
