* Drawn core: ring and modulus switch
.include circuit/ring.spice
.include circuit/modsw.spice

.subckt core INJ MC EN PBIAS NBIAS TAP VDD VSS
Xring INJ inj5 EN PBIAS NBIAS TAP VDD VSS ring
Xmodsw INJ MC inj5 VDD VSS modsw
.ends core
