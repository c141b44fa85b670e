* urf_latch_1: storage bit, QN = ~D while WL is high, held while WL is low
.SUBCKT urf_latch_1 D WL WLB QN VDD VSS
*.PININFO D:I WL:I WLB:I QN:O VDD:B VSS:B
* write transmission gate
MN0 S WL D VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
MP0 S WLB D VDD sg13_lv_pmos w=0.58u l=0.13u ng=1 m=1
* clocked feedback inverter, its clock devices next to S
MN1 S WLB n1 VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
MN2 n1 QN VSS VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
MP1 S WL p1 VDD sg13_lv_pmos w=0.58u l=0.13u ng=1 m=1
MP2 p1 QN VDD VDD sg13_lv_pmos w=0.58u l=0.13u ng=1 m=1
* forward inverter
MN3 QN S VSS VSS sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
MP3 QN S VDD VDD sg13_lv_pmos w=0.58u l=0.13u ng=1 m=1
.ENDS
