// gate_nand2: Y=~(A&B);
`timescale 1ns/1ps
`celldefine
module gate_nand2 (Y, A, B);
  output Y;
  input A, B;

  nand (Y, A, B);
endmodule
`endcelldefine
