// case_nand2: two-input NAND for the specify tests
`timescale 1ns/1ps
`celldefine
module case_nand2 (Y, A, B);
  output Y;
  input A, B;

  nand (Y, A, B);
endmodule
`endcelldefine
