// gate_maj3_pos: Y=~((A|B)&(B|C)&(C|A));
`timescale 1ns/1ps
`celldefine
module gate_maj3_pos (Y, A, B, C);
  output Y;
  input A, B, C;

  assign Y = ~((A | B) & (B | C) & (C | A));
endmodule
`endcelldefine
