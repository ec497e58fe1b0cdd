// Behavioural front end around the search logic: trim DAC, offset and comparator.

`timescale 1ns / 1ps

module aurtide_frontend_model
  import aurtide_frontend_fit::*;
(
  input  logic [4:0] trim,
  input  logic       half,      // 1 while the half unit sits on dacn
  input  logic       cmp_clk,
  output logic       q          // 1 when outp is above outn
);

  real reset_offset_mv = RESET_OFFSET_MV;   // set by the testbench for each case
  real out_mv;

  function automatic real output_mv(input logic [4:0] code, input logic half_on_dacn, input real offset_mv);
    return offset_mv + (real'(code) - 16.0) * LSB_MV + (half_on_dacn ? 0.0 : LSB_MV / 2.0);
  endfunction

  // DAC SETTLING
  always @(trim or half or reset_offset_mv)
    out_mv <= #(SETTLE_NS) output_mv(trim, half, reset_offset_mv);

  // COMPARATOR
  // The latch powers up unknown and holds each decision until the next firing.
  initial q = 1'bx;

  always @(posedge cmp_clk)
    q <= #(DECISION_NS) (out_mv > 0.0);
endmodule
