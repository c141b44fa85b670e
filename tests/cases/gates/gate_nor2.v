// gate_nor2: Y=~(A|B);
`timescale 1ns/1ps
`celldefine
module gate_nor2 (Y, A, B);
  output Y;
  input A, B;

  nor (Y, A, B);
endmodule
`endcelldefine
