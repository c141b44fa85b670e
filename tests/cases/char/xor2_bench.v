// Delays of case_xor2 from A with B low, then high
`timescale 1ns/1ps
module xor2_bench;
  reg A = 0, B = 0;
  wire Y;
  realtime start;

  case_xor2 dut (Y, A, B);

  initial begin
    #5 A = 1;
    start = $realtime;
    @(Y) $display("low rise %.3f", $realtime - start);
    #5 A = 0;
    start = $realtime;
    @(Y) $display("low fall %.3f", $realtime - start);

    #5 B = 1;
    #5 A = 1;
    start = $realtime;
    @(Y) $display("high fall %.3f", $realtime - start);
    #5 A = 0;
    start = $realtime;
    @(Y) $display("high rise %.3f", $realtime - start);
    $finish;
  end
endmodule
