// gate_nand3: Y=~(A&B&C);
`timescale 1ns/1ps
`celldefine
module gate_nand3 (Y, A, B, C);
  output Y;
  input A, B, C;

  nand (Y, A, B, C);
endmodule
`endcelldefine
