* gate_ab_cb_d: Y=A&B|C&B|D; the function of gate_a_bc_bd with its inputs renamed, then an output
* inverter. B is used twice, each use its own NMOS and PMOS. Ports in the order of first use.
.SUBCKT gate_ab_cb_d A B C D Y VDD VSS
*.PININFO A:I B:I C:I D:I Y:O VDD:B VSS:B
MN0 Y_n A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 Y_n C n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 n2 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 Y_n D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 pj1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 pj1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 pj2 C pj1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 pj2 B pj1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4 Y_n D pj2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN5 Y Y_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP5 Y Y_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
