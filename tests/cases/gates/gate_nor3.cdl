* gate_nor3: Y=~(A|B|C);
.SUBCKT gate_nor3 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 Y C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 p2 B p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 Y C p2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
