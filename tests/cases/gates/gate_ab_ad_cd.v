// gate_ab_ad_cd: Y=~(A&(B|D)|C&D);
`timescale 1ns/1ps
`celldefine
module gate_ab_ad_cd (Y, A, B, C, D);
  output Y;
  input A, B, C, D;

  assign Y = ~((A & (B | D)) | (C & D));
endmodule
`endcelldefine
