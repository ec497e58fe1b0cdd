// Self-checking testbench of the offset search around a behavioural front end.

`timescale 1ns / 1ps

module aurtide_cal_tb;
  import aurtide_frontend_fit::*;

  localparam real CLK_PERIOD_NS = 20.0;   // 50 MHz
  localparam int  CAL_CYCLES    = 28;     // rising clk edges from release to done
  localparam int  DECISIONS     = 5;
  localparam int  HOLD_CYCLES   = 8;      // cycles watched after done
  localparam real TIE_MV        = 1e-6;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  logic       en    = 1'b1;
  logic       q;
  logic [4:0] trim;
  logic       half;
  logic       done;
  logic       cmp_clk;

  aurtide_cal dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .en      (en),
    .q       (q),
    .trim    (trim),
    .half    (half),
    .done    (done),
    .cmp_clk (cmp_clk)
  );

  aurtide_frontend_model frontend (
    .trim    (trim),
    .half    (half),
    .cmp_clk (cmp_clk),
    .q       (q)
  );

  always #(CLK_PERIOD_NS / 2.0) clk = ~clk;

  // CHECK ACCOUNTING
  typedef enum int {RESIDUE, CYCLES, PULSES, HOLD, RESET_STATE, CLOCK_GATE, KINDS} check_kind_t;

  int checks_run[KINDS];
  int checks_failed[KINDS];

  function automatic string kind_name(input check_kind_t kind);
    case (kind)
      RESIDUE:     return "final residue";
      CYCLES:      return "cycles to done";
      PULSES:      return "cmp_clk pulses";
      HOLD:        return "hold after done";
      RESET_STATE: return "reset state";
      CLOCK_GATE:  return "cmp_clk gating";
      default:     return "unknown";
    endcase
  endfunction

  task automatic check(input check_kind_t kind, input bit ok, input string what);
    checks_run[kind]++;
    if (!ok) begin
      checks_failed[kind]++;
      $display("FAIL %s at %0.1f ns: %s", kind_name(kind), $realtime, what);
    end
  endtask

  // BEST RESIDUE
  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real best_residue_mv(input real offset_mv);
    real best = frontend.output_mv(5'd0, 1'b0, offset_mv);
    for (int code = 1; code < 32; code++)
      if (magnitude(frontend.output_mv(code, 1'b0, offset_mv)) < magnitude(best))
        best = frontend.output_mv(code, 1'b0, offset_mv);
    return best;
  endfunction

  // COMPARATOR CLOCK MONITOR
  // A pulse cut short by an asynchronous reset is expected, so the width is
  // only judged while rst_n and en are both high.
  int  cmp_pulses = 0;
  real cmp_rise_ns = 0.0;

  always @(posedge cmp_clk) begin
    cmp_pulses++;
    cmp_rise_ns = $realtime;
    check(CLOCK_GATE, clk === 1'b1, "cmp_clk rose while clk was low");
    check(CLOCK_GATE, half === 1'b1 && done === 1'b0,
          $sformatf("cmp_clk fired with half %b and done %b", half, done));
  end

  always @(negedge cmp_clk) begin
    real width_ns;
    width_ns = $realtime - cmp_rise_ns;
    if (rst_n === 1'b1 && en === 1'b1)
      check(CLOCK_GATE, width_ns > CLK_PERIOD_NS / 2.0 - 0.01 && width_ns < CLK_PERIOD_NS / 2.0 + 0.01,
            $sformatf("cmp_clk pulse of %0.2f ns", width_ns));
  end

  // SEQUENCE HELPERS
  task automatic mid_low_phase();
    @(negedge clk);
    #(CLK_PERIOD_NS / 4.0);
  endtask

  task automatic expect_reset_state(input string label);
    check(RESET_STATE, trim === 5'b10000 && half === 1'b1 && done === 1'b0 && cmp_clk === 1'b0,
          $sformatf("%s: trim %b half %b done %b cmp_clk %b", label, trim, half, done, cmp_clk));
  endtask

  task automatic hold_reset(input string label);
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #1;
    expect_reset_state(label);
  endtask

  // Counts rising clk edges from a release, made by the caller, to done, then
  // judges the code, the pulses and the hold after done.
  task automatic finish_search(input real offset_mv, input string label);
    int          cycles;
    logic [4:0]  final_trim;
    real         residue_mv;
    real         best_mv;

    cycles = 0;
    for (int edge_count = 1; edge_count <= CAL_CYCLES + 12 && cycles == 0; edge_count++) begin
      @(posedge clk);
      #1;
      if (done === 1'b1)
        cycles = edge_count;
    end

    check(CYCLES, cycles == CAL_CYCLES, $sformatf("%s: done after %0d cycles, expected %0d", label, cycles, CAL_CYCLES));
    check(PULSES, cmp_pulses == DECISIONS, $sformatf("%s: %0d cmp_clk pulses before done", label, cmp_pulses));

    #(SETTLE_NS);
    final_trim = trim;
    residue_mv = frontend.output_mv(trim, half, offset_mv);
    best_mv = best_residue_mv(offset_mv);
    check(RESIDUE, half === 1'b0 && !$isunknown(trim)
          && magnitude(residue_mv) <= magnitude(best_mv) + TIE_MV,
          $sformatf("%s: offset %0.2f mV ended on trim %b half %b, residue %0.2f mV against %0.2f mV",
                    label, offset_mv, trim, half, residue_mv, best_mv));

    cmp_pulses = 0;
    repeat (HOLD_CYCLES) @(posedge clk);
    #1;
    check(HOLD, cmp_pulses == 0 && done === 1'b1 && half === 1'b0 && trim === final_trim,
          $sformatf("%s: %0d cmp_clk pulses after done, done %b half %b trim %b from %b",
                    label, cmp_pulses, done, half, trim, final_trim));
  endtask

  task automatic search_from_reset(input real offset_mv, input string label);
    hold_reset(label);
    frontend.reset_offset_mv = offset_mv;
    mid_low_phase();
    cmp_pulses = 0;
    rst_n = 1'b1;
    finish_search(offset_mv, label);
  endtask

  // Runs a search from reset, cuts it at the given rising edge by a low
  // pulse on rst_n or en, and checks that a fresh search follows.
  task automatic interrupt_search(input real first_mv, input real second_mv, input int at_cycle,
                                  input bit by_enable, input string label);
    hold_reset(label);
    frontend.reset_offset_mv = first_mv;
    mid_low_phase();
    rst_n = 1'b1;
    repeat (at_cycle) @(posedge clk);
    #(CLK_PERIOD_NS / 4.0);

    if (by_enable)
      en = 1'b0;
    else
      rst_n = 1'b0;
    #1;
    expect_reset_state({label, ", pulled low"});

    frontend.reset_offset_mv = second_mv;
    repeat (3) @(posedge clk);
    #1;
    expect_reset_state({label, ", held low"});

    mid_low_phase();
    cmp_pulses = 0;
    if (by_enable)
      en = 1'b1;
    else
      rst_n = 1'b1;
    finish_search(second_mv, label);
  endtask

  // CASES
  localparam int CUTS = 7;
  int cut_cycles[CUTS] = '{1, 5, 19, 20, 23, 26, 27};

  initial begin
    int  sweep_cases;
    int  total_run;
    int  total_failed;

    // The first reset falls after time zero, so that it is an edge.
    #1;

    // OFFSET SWEEP
    sweep_cases = $rtoi(2.0 * SWEEP_MV / SWEEP_STEP_MV + 0.5) + 1;
    for (int i = 0; i < sweep_cases; i++)
      search_from_reset(RESET_OFFSET_MV - SWEEP_MV + i * SWEEP_STEP_MV, "sweep");

    // Exact code boundaries, where the comparator sees zero.
    for (int code = 0; code < 32; code += 5)
      search_from_reset(RESET_OFFSET_MV - (real'(code) - 16.0) * LSB_MV, "boundary");

    // EN FALLING AFTER DONE
    search_from_reset(40.3, "en after done");
    mid_low_phase();
    en = 1'b0;
    #1;
    expect_reset_state("en after done, en low");
    cmp_pulses = 0;
    frontend.reset_offset_mv = -57.7;
    repeat (4) @(posedge clk);
    #1;
    expect_reset_state("en after done, en held low");
    mid_low_phase();
    en = 1'b1;
    finish_search(-57.7, "en after done, restart");

    // EN AND RST_N FALLING MID-SEARCH
    // The cuts fall in the settling wait and in trial and compare cycles.
    for (int i = 0; i < CUTS; i++) begin
      interrupt_search(-35.1, 71.9, cut_cycles[i], 1'b1, $sformatf("en low at cycle %0d", cut_cycles[i]));
      interrupt_search(95.5, -12.2, cut_cycles[i], 1'b0, $sformatf("rst_n low at cycle %0d", cut_cycles[i]));
    end

    // EN RISING AFTER THE RESET RELEASE
    hold_reset("en late");
    en = 1'b0;
    frontend.reset_offset_mv = 23.4;
    mid_low_phase();
    rst_n = 1'b1;
    repeat (10) @(posedge clk);
    #1;
    expect_reset_state("en late, en still low");
    mid_low_phase();
    cmp_pulses = 0;
    en = 1'b1;
    finish_search(23.4, "en late");

    // SUMMARY
    $display("sweep of %0d offsets from %0.1f to %0.1f mV", sweep_cases,
             RESET_OFFSET_MV - SWEEP_MV, RESET_OFFSET_MV + SWEEP_MV);
    total_run = 0;
    total_failed = 0;
    for (int kind = 0; kind < KINDS; kind++) begin
      $display("check %s: %0d run, %0d failed", kind_name(check_kind_t'(kind)), checks_run[kind], checks_failed[kind]);
      total_run += checks_run[kind];
      total_failed += checks_failed[kind];
    end
    $display("RESULT checks %0d failures %0d", total_run, total_failed);
    $finish;
  end

  // WATCHDOG
  initial begin
    #5ms;
    $display("FAIL watchdog: the testbench did not finish");
    $display("RESULT checks 0 failures 1");
    $finish;
  end
endmodule
