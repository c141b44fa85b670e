// gate_a221oi: Y=~((A&B)|(C&D)|E);
`timescale 1ns/1ps
`celldefine
module gate_a221oi (Y, A, B, C, D, E);
  output Y;
  input A, B, C, D, E;

  assign Y = ~((A & B) | (C & D) | E);
endmodule
`endcelldefine
