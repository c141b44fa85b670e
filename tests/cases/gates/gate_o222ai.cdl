* gate_o222ai: Y=~((A|B)&(C|D)&(E|F));
.SUBCKT gate_o222ai A B C D E F Y VDD VSS
*.PININFO A:I B:I C:I D:I E:I F:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 Y B n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 n1 C n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 n1 D n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 n2 E VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN5 n2 F VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 Y B p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 p2 C VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 Y D p2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4 p3 E VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP5 Y F p3 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
