// Delays of urf_nand4_1 from A with B, C and D high
`timescale 1ns/1ps
module nand4_bench;
  reg A = 0, B = 1, C = 1, D = 1;
  wire Y;
  realtime start;

  urf_nand4_1 dut (Y, A, B, C, D);

  initial begin
    #5 A = 1;
    start = $realtime;
    @(Y) $display("fall %.3f", $realtime - start);
    #5 A = 0;
    start = $realtime;
    @(Y) $display("rise %.3f", $realtime - start);
    $finish;
  end
endmodule
