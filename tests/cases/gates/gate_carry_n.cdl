* gate_carry_n: F=~(A&B|C&(A|B)); the inverted carry of Exercise 6.3 of the Basic Gates chapter.
* A and B are used twice, each use its own NMOS and PMOS.
.SUBCKT gate_carry_n A B C F VDD VSS
*.PININFO A:I B:I C:I F:O VDD:B VSS:B
MN0 F A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 F C nj1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 nj1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 nj1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 pj1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 pj1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 F C pj1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 p1 A pj1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4 F B p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
