* a pass pair on S and SB, and the inverter that makes SB
.SUBCKT pass_inv A S Y VDD VSS
*.PININFO A:I S:I Y:O VDD:B VSS:B
MN0 Y S A VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 Y SB A VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN1 SB S VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 SB S VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
