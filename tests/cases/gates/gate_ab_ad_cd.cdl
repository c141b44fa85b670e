* gate_ab_ad_cd: Y=~(A&(B|D)|C&D); the inverse of A.B + A.D + C.D, which no expression
* with each input once can write. D is used twice, each use its own NMOS and PMOS.
* Ports in the order of first use, as the generator writes the LEF's pins.
.SUBCKT gate_ab_ad_cd A B D C Y VDD VSS
*.PININFO A:I B:I D:I C:I Y:O VDD:B VSS:B
MN0 Y A nj1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 nj1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 nj1 D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 Y C n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 n1 D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 pj1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 pj1 D p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 Y C pj1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4 Y D pj1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
