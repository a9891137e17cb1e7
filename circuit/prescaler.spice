* 4/5 injection-locked prescaler, top level

.subckt prescaler IN OUT MC EN TRIM2 TRIM1 TRIM0 IREF VDD VSS
Xinbuf IN inj EN ibuf VDD VSS inbuf
Xtrimdac IREF EN TRIM2 TRIM1 TRIM0 pbias nbias ibuf VDD VSS trimdac
Xcore inj MC EN pbias nbias tap VDD VSS core
Xoutbuf tap OUT EN VDD VSS outbuf

* block-to-block wires
XCWINJ inj VSS cparasitic c=3f
XCWPBIAS pbias VSS cparasitic c=6f
XCWNBIAS nbias VSS cparasitic c=6f
XCWTAP tap VSS cparasitic c=2f
.ends prescaler
