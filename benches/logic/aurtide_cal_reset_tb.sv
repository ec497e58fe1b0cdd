// Reset test of the offset search: no output may be unknown once reset has passed.

`timescale 1ns / 1ps

module aurtide_cal_reset_tb;

  localparam real CLK_PERIOD_NS = 20.0;
  localparam int  RUN_CYCLES    = 40;     // past done, which comes after 28

  // Every input starts unknown. One copy is reset by rst_n, the other by en.
  logic clk = 1'b0;
  logic rst_n_a = 1'bx;
  logic en_a    = 1'bx;
  logic rst_n_b = 1'bx;
  logic en_b    = 1'bx;

  logic [4:0] trim [2];
  logic       half [2];
  logic       done [2];
  logic       cmp_clk [2];
  logic       q [2];

  aurtide_cal dut_a (
    .clk (clk), .rst_n (rst_n_a), .en (en_a), .q (q[0]),
    .trim (trim[0]), .half (half[0]), .done (done[0]), .cmp_clk (cmp_clk[0])
  );

  aurtide_cal dut_b (
    .clk (clk), .rst_n (rst_n_b), .en (en_b), .q (q[1]),
    .trim (trim[1]), .half (half[1]), .done (done[1]), .cmp_clk (cmp_clk[1])
  );

  // The comparators power up unknown, so q is X until the first decision.
  aurtide_frontend_model frontend_a (.trim (trim[0]), .half (half[0]), .cmp_clk (cmp_clk[0]), .q (q[0]));
  aurtide_frontend_model frontend_b (.trim (trim[1]), .half (half[1]), .cmp_clk (cmp_clk[1]), .q (q[1]));

  always #(CLK_PERIOD_NS / 2.0) clk = ~clk;

  // UNKNOWN OUTPUT CHECK
  bit checking = 1'b0;
  int checks   = 0;
  int failures = 0;

  task automatic check_known(input int copy, input string when_seen);
    logic [7:0] outputs;
    checks++;
    outputs = {trim[copy], half[copy], done[copy], cmp_clk[copy]};
    if ($isunknown(outputs)) begin
      failures++;
      $display("FAIL unknown output of copy %s at %0.1f ns (%s): trim, half, done, cmp_clk %b",
               copy == 0 ? "a" : "b", $realtime, when_seen, outputs);
    end
  endtask

  always @(trim[0] or half[0] or done[0] or cmp_clk[0])
    if (checking)
      check_known(0, "output change");

  always @(trim[1] or half[1] or done[1] or cmp_clk[1])
    if (checking)
      check_known(1, "output change");

  always @(clk)
    if (checking) begin
      #1;
      check_known(0, "clock edge");
      check_known(1, "clock edge");
    end

  // SEQUENCE
  initial begin
    #1;
    rst_n_a = 1'b0;
    en_a    = 1'b1;
    rst_n_b = 1'b1;
    en_b    = 1'b0;

    // Reset has passed once it has been held across two rising edges.
    repeat (2) @(posedge clk);
    #1;
    checking = 1'b1;
    check_known(0, "after reset");
    check_known(1, "after reset");

    @(negedge clk);
    #5;
    rst_n_a = 1'b1;
    en_b    = 1'b1;
    repeat (RUN_CYCLES) @(posedge clk);
    #1;

    checks += 2;
    if (done[0] !== 1'b1 || done[1] !== 1'b1) begin
      failures += (done[0] !== 1'b1) + (done[1] !== 1'b1);
      $display("FAIL search not finished after %0d cycles: done %b and %b", RUN_CYCLES, done[0], done[1]);
    end

    $display("RESULT checks %0d failures %0d", checks, failures);
    $finish;
  end
endmodule
