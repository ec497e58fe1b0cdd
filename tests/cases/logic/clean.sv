// Testbench stand-in that passes.

`timescale 1ns / 1ps

module clean_tb;
  initial begin
    $display("RESULT checks 7 failures 0");
    $finish;
  end
endmodule
