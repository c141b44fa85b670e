// urf_tgmux2_1: read mux leaf, Y = S ? A1 : A0
`timescale 1ns/1ps
`celldefine
module urf_tgmux2_1 (Y, A0, A1, S);
  output Y;
  input A0, A1, S;

  assign Y = S ? A1 : A0;
endmodule
`endcelldefine
