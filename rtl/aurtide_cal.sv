// Start-up offset search for the receiver front end trim DAC.

`timescale 1ns / 1ps

module aurtide_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       q,        // comparator decision, 1 when outp is above outn
  output logic [4:0] trim,
  output logic       half,
  output logic       done,
  output logic       cmp_clk
);

  localparam logic [4:0] FIRST_TRIAL = 5'd16;  // after 16 settling cycles
  localparam logic [4:0] LAST_STEP   = 5'd26;

  // RESET SYNCHRONISER
  logic arst_n;
  logic sync_stage;
  logic rst_sync_n;

  assign arst_n = rst_n & en;

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      sync_stage <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      sync_stage <= 1'b1;
      rst_sync_n <= sync_stage;
    end
  end

  // STEP COUNTER
  logic [4:0] step;
  logic       searching;
  logic       trial_cycle;
  logic       compare_cycle;
  logic [2:0] bit_index;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n)
      step <= '0;
    else if (step != LAST_STEP)
      step <= step + 5'd1;
  end

  assign searching     = (step >= FIRST_TRIAL) && (step < LAST_STEP);
  assign trial_cycle   = searching && !step[0];
  assign compare_cycle = searching && step[0];
  assign bit_index     = 3'd4 - step[3:1];

  // COMPARATOR CLOCK GATE
  // The enable is launched on the falling edge, while clk is low, so the
  // AND gate passes exactly the high phase of each compare cycle.
  logic gate_en;

  always_ff @(negedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n)
      gate_en <= 1'b0;
    else
      gate_en <= trial_cycle;
  end

  assign cmp_clk = clk & gate_en;

  // DECISION CAPTURE
  // The comparator fires on the rising edge of cmp_clk and is read on the
  // falling edge of clk in the same cycle.
  logic decision;

  always_ff @(negedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n)
      decision <= 1'b0;
    else if (compare_cycle)
      decision <= q;
  end

  // SUCCESSIVE APPROXIMATION
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      trim <= 5'b10000;
      half <= 1'b1;
      done <= 1'b0;
    end else if (compare_cycle) begin
      if (decision)
        trim[bit_index] <= 1'b0;

      if (bit_index != 3'd0) begin
        trim[bit_index - 3'd1] <= 1'b1;
      end else begin
        half <= 1'b0;
        done <= 1'b1;
      end
    end
  end
endmodule
