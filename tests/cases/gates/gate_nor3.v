// gate_nor3: Y=~(A|B|C);
`timescale 1ns/1ps
`celldefine
module gate_nor3 (Y, A, B, C);
  output Y;
  input A, B, C;

  nor (Y, A, B, C);
endmodule
`endcelldefine
