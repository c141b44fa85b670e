// gate_oai22: Y=~((A|B)&(C|D));
`timescale 1ns/1ps
`celldefine
module gate_oai22 (Y, A, B, C, D);
  output Y;
  input A, B, C, D;

  assign Y = ~((A | B) & (C | D));
endmodule
`endcelldefine
