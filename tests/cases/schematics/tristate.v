// tristate: Y = ~A while E is high, floating while E is low
`timescale 1ns/1ps
`celldefine
module tristate (Y, A, E, EB);
  output Y;
  input A, E, EB;

  // E and EB are driven as a complementary pair
  assign Y = (E && !EB) ? ~A : 1'bz;
endmodule
`endcelldefine
