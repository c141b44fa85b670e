* gate_andor: Andor=A&(B|C); the inverted stage, then an output inverter
.SUBCKT gate_andor A B C Andor VDD VSS
*.PININFO A:I B:I C:I Andor:O VDD:B VSS:B
MN0 Andor_n A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 n1 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 Andor_n A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 Andor_n C p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN3 Andor Andor_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP3 Andor Andor_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
