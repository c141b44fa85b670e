* gate_a_bc_bd: Y=A|B&C|B&D; the inverted stage, then an output inverter. B is used twice,
* each use its own NMOS and PMOS. Ports in the order of first use, as the generator writes the LEF's pins.
.SUBCKT gate_a_bc_bd A B C D Y VDD VSS
*.PININFO A:I B:I C:I D:I Y:O VDD:B VSS:B
MN0 Y_n A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 Y_n B n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 n1 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 Y_n B n2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 n2 D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 pj1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 pj2 B pj1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 pj2 C pj1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 Y_n B pj2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4 Y_n D pj2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN5 Y Y_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP5 Y Y_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
