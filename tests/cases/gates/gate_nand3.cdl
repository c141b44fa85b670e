* gate_nand3: Y=~(A&B&C);
.SUBCKT gate_nand3 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 n1 B n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 n2 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 Y C VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
