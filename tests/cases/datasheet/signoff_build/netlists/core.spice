* core, extracted by Magic
.subckt core A B
R1 A B 1k
.ends core
