# Widths of the case-list gates

<!-- Written by checks/gate_table.py widths (make gate-widths); do not edit. -->

| Gate | Expression | Devices | Our width | Kit cells | Kit width |
|---|---|---|---|---|---|
| gate_nand2 | `Y=~(A&B);` | 4 | 4 sites | sg13g2_nand2_1 | 4 sites |
| gate_nor2 | `Y=~(A\|B);` | 4 | 4 sites | sg13g2_nor2_1 | 4 sites |
| gate_aoi21 | `Y=~((A&B)\|C);` | 6 | 5 sites | sg13g2_a21oi_1 | 5 sites |
| gate_nand3 | `Y=~(A&B&C);` | 6 | 5 sites | sg13g2_nand3_1 | 5 sites |
| gate_nor3 | `Y=~(A\|B\|C);` | 6 | 5 sites | sg13g2_nor3_1 | 5 sites |
| gate_oai21 | `Y=~(A&(B\|C));` | 6 | 5 sites | sg13g2_o21ai_1 | 5 sites |
| gate_andor | `Andor=A&(B\|C);` | 8 | 7 sites | sg13g2_inv_1 + sg13g2_o21ai_1 | 8 sites |
| gate_oai22 | `Y=~((A\|B)&(C\|D));` | 8 | 6 sites | sg13g2_o21ai_1 + sg13g2_or2_1 | 10 sites |
| gate_a221oi | `Y=~((A&B)\|(C&D)\|E);` | 10 | 8 sites | sg13g2_a221oi_1 | 8 sites |
| gate_ab_ad_cd | `Y=~(A&(B\|D)\|C&D);` | 10 | 7 sites | sg13g2_a22oi_1 + sg13g2_or2_1 | 11 sites |
| gate_carry_n | `F=~(A&B\|C&(A\|B));` | 10 | 8 sites | sg13g2_a21o_1 + sg13g2_o21ai_1 | 12 sites |
| gate_o221ai | `Y=~((A\|B)&(C\|D)&E);` | 10 | 8 sites | sg13g2_nor2_1 + sg13g2_o21ai_1 + sg13g2_or2_1 | 14 sites |
| gate_a222oi | `Y=~((A&B)\|(C&D)\|(E&F));` | 12 | 9 sites | sg13g2_a221oi_1 + sg13g2_and2_1 | 13 sites |
| gate_a_bc_bd | `Y=A\|B&C\|B&D;` | 12 | 9 sites | sg13g2_nand2b_1 + sg13g2_o21ai_1 | 10 sites |
| gate_ab_cb_d | `Y=A&B\|C&B\|D;` | 12 | 9 sites | sg13g2_nand2b_1 + sg13g2_o21ai_1 | 10 sites |
| gate_maj3_pos | `Y=~((A\|B)&(B\|C)&(C\|A));` | 12 | no layout | sg13g2_a21o_1 + sg13g2_o21ai_1 | 12 sites |
| gate_o222ai | `Y=~((A\|B)&(C\|D)&(E\|F));` | 12 | 9 sites | 3 x sg13g2_nor2_1 + sg13g2_or3_1 | 19 sites |
| gate_maj3 | `Co=(A&B)\|(B&C)\|(C&A);` | 14 | no layout | 2 x sg13g2_nand2_1 + sg13g2_o21ai_1 | 13 sites |

Our width is that of the gate as `make gates` draws it. Kit cells are those that Yosys 0.69+post maps the gate's Verilog to with abc on sg13g2_stdcell_typ_1p20V_25C.lib.
