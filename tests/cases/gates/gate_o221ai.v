// gate_o221ai: Y=~((A|B)&(C|D)&E);
`timescale 1ns/1ps
`celldefine
module gate_o221ai (Y, A, B, C, D, E);
  output Y;
  input A, B, C, D, E;

  assign Y = ~((A | B) & (C | D) & E);
endmodule
`endcelldefine
