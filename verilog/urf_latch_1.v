// urf_latch_1: storage bit, QN = ~D while WL is high, held while WL is low
`timescale 1ns/1ps
`celldefine
module urf_latch_1 (QN, D, WL, WLB);
  output QN;
  input D, WL, WLB;
  reg S;

  // WL and WLB are driven as a complementary pair
  always @(D or WL or WLB)
    if (WL && !WLB)
      S = D;

  assign QN = ~S;
endmodule
`endcelldefine
