* urf_tgmux2_1: read mux leaf, Y = S ? A1 : A0, two transmission gates and the select inverter
.SUBCKT urf_tgmux2_1 A0 A1 S Y VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B
MN0 Y SB A0 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 Y S A0 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN1 Y S A1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 Y SB A1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN2 SB S VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 SB S VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
