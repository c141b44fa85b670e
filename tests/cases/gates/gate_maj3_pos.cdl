* gate_maj3_pos: Y=~((A|B)&(B|C)&(C|A)); the inverted majority as a product of sums.
* Each input is used twice, each use its own NMOS and PMOS.
.SUBCKT gate_maj3_pos A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MN0 Y A nj1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 Y B nj1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 nj1 B nj2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 nj1 C nj2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 nj2 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN5 nj2 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 Y B p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 p2 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 Y C p2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4 p3 C VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP5 Y A p3 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
