// gate_a_bc_bd: Y=A|B&C|B&D;
`timescale 1ns/1ps
`celldefine
module gate_a_bc_bd (Y, A, B, C, D);
  output Y;
  input A, B, C, D;

  assign Y = A | (B & C) | (B & D);
endmodule
`endcelldefine
