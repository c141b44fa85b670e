// gate_maj3: Co=(A&B)|(B&C)|(C&A);
`timescale 1ns/1ps
`celldefine
module gate_maj3 (Co, A, B, C);
  output Co;
  input A, B, C;

  assign Co = (A & B) | (B & C) | (C & A);
endmodule
`endcelldefine
