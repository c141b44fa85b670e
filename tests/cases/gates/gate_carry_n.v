// gate_carry_n: F=~(A&B|C&(A|B));
`timescale 1ns/1ps
`celldefine
module gate_carry_n (F, A, B, C);
  output F;
  input A, B, C;

  assign F = ~((A & B) | (C & (A | B)));
endmodule
`endcelldefine
