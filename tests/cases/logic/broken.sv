// Testbench stand-in that does not compile.

module broken_tb;
  initial begin
    $display("RESULT checks 1 failures 0")
  end
endmodule
