// urf_nand4_1: four-input NAND word decoder
`timescale 1ns/1ps
`celldefine
module urf_nand4_1 (Y, A, B, C, D);
  output Y;
  input A, B, C, D;

  nand (Y, A, B, C, D);
endmodule
`endcelldefine
