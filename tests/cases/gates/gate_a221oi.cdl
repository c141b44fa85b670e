* gate_a221oi: Y=~((A&B)|(C&D)|E);
.SUBCKT gate_a221oi A B C D E Y VDD VSS
*.PININFO A:I B:I C:I D:I E:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 Y C n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 n2 D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 Y E VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 p2 C p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 p2 D p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4 Y E p2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
