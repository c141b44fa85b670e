// gate_o222ai: Y=~((A|B)&(C|D)&(E|F));
`timescale 1ns/1ps
`celldefine
module gate_o222ai (Y, A, B, C, D, E, F);
  output Y;
  input A, B, C, D, E, F;

  assign Y = ~((A | B) & (C | D) & (E | F));
endmodule
`endcelldefine
