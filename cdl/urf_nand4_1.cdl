* urf_nand4_1: four-input NAND word decoder, A next to the output
.SUBCKT urf_nand4_1 A B C D Y VDD VSS
*.PININFO A:I B:I C:I D:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 n1 B n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 n2 C n3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 n3 D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 Y C VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 Y D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
