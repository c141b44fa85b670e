// gate_andor: Andor=A&(B|C);
`timescale 1ns/1ps
`celldefine
module gate_andor (Andor, A, B, C);
  output Andor;
  input A, B, C;

  assign Andor = A & (B | C);
endmodule
`endcelldefine
