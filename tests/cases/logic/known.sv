// Testbench stand-in with a known result.

`timescale 1ns / 1ps

module known_tb;
  initial begin
    #5;
    $display("FAIL first case");
    $display("FAIL second case");
    $display("RESULT checks 3 failures 2");
    $finish;
  end
endmodule
