// case_xor2: two-input XOR for the specify tests
`timescale 1ns/1ps
`celldefine
module case_xor2 (
  output Y,
  input A, B
);
  xor (Y, A, B);
endmodule
`endcelldefine
