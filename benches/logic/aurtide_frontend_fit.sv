// Front-end figures that the logic testbenches take from the analog design.

`timescale 1ns / 1ps

package aurtide_frontend_fit;

  // FIGURES AT TT
  // From the model bench's fit at tt on the extracted core (step_bit0_mv and
  // vos_mv). The half unit is taken as exactly half a step; the fit gives 0.487.
  parameter real LSB_MV          = 7.97;   // output step of one trim code
  parameter real RESET_OFFSET_MV = 10.14;  // differential output at code 10000, half on dacn

  // BEHAVIOURAL TIMING
  parameter real SETTLE_NS   = 4.0;       // DAC and buffer settling after a code change
  parameter real DECISION_NS = 3.0;       // comparator and its buffer, from the rising cmp_clk

  // OFFSET SWEEP
  // The cases sweep the reset-code offset past the trim span on both sides.
  parameter real SWEEP_MV      = 180.0;
  parameter real SWEEP_STEP_MV = 0.9;

endpackage
