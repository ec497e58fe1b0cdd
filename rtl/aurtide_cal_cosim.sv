// Single-vector wrapper of aurtide_cal for mixed-signal co-simulation.

`timescale 1ns / 1ps

module aurtide_cal_cosim (
  input  logic [3:0] din,   // clk, rst_n, en, q from bit 3 down
  output logic [7:0] dout   // trim[4:0], half, done, cmp_clk from bit 7 down
);

  // INPUT HYSTERESIS
  // The input bridges report X while a signal is inside their threshold
  // band. Each input keeps its last known level through X, so every analog
  // edge gives exactly one logic edge (0 to X to 1 would be two posedges).
  logic [3:0] level;

  always @(din) begin
    for (int i = 0; i < 4; i++)
      if (din[i] === 1'b0 || din[i] === 1'b1)
        level[i] = din[i];
  end

  // LOGIC
  aurtide_cal cal (
    .clk     (level[3]),
    .rst_n   (level[2]),
    .en      (level[1]),
    .q       (level[0]),
    .trim    (dout[7:3]),
    .half    (dout[2]),
    .done    (dout[1]),
    .cmp_clk (dout[0])
  );
endmodule
