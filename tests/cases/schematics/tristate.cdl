* tristate: inverter whose output floats while E is low
.SUBCKT tristate A E EB Y VDD VSS
*.PININFO A:I E:I EB:I Y:O VDD:B VSS:B
* A at the rails, the enable devices next to Y
MN0 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 Y E n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 Y EB p1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
