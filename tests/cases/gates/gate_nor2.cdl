* gate_nor2: Y=~(A|B);
.SUBCKT gate_nor2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 Y B p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
