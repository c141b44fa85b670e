// gate_oai21: Y=~(A&(B|C));
`timescale 1ns/1ps
`celldefine
module gate_oai21 (Y, A, B, C);
  output Y;
  input A, B, C;

  assign Y = ~(A & (B | C));
endmodule
`endcelldefine
