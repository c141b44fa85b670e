// case_latch: latch for the specify tests, QN = ~D while WL is high
`timescale 1ns/1ps
`celldefine
module case_latch (QN, D, WL, WLB);
  output QN;
  input D, WL, WLB;
  reg S;

  always @(D or WL or WLB)
    if (WL && !WLB)
      S = D;

  assign QN = ~S;
endmodule
`endcelldefine
