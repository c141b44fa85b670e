* gate_maj3: Co=(A&B)|(B&C)|(C&A); the inverted stage Co_n, then an output inverter.
* Each input is used twice, each use its own NMOS and PMOS.
.SUBCKT gate_maj3 A B C Co VDD VSS
*.PININFO A:I B:I C:I Co:O VDD:B VSS:B
MN0 Co_n A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 Co_n B n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 n2 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 Co_n C n3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN5 n3 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 pj1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 pj1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 pj2 B pj1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 pj2 C pj1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4 Co_n C pj2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP5 Co_n A pj2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN6 Co Co_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP6 Co Co_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
