// aurtide_tia: differential transimpedance with a pole pair, a low-frequency shelf, input noise and the trim code
`include "constants.vams"
`include "disciplines.vams"

module aurtide_tia(iin, outp, outn, code4, code3, code2, code1, code0, half, span, vdd, vss);
  inout iin;
  output outp, outn;
  input code4, code3, code2, code1, code0, half, span, vdd, vss;
  electrical iin, outp, outn, code4, code3, code2, code1, code0, half, span, vdd, vss;
  electrical y, w;  // pole pair states
  electrical u;     // baseline state of the low-frequency shelf

  // SIGNAL PATH
  parameter real zt_ohm = 2200 from (0:inf);       // in-band differential transimpedance, above the shelf
  parameter real f0_mhz = 1500 from (0:inf);       // natural frequency of the pole pair
  parameter real q = 0.6 from (0:inf);             // quality factor of the pair, real poles at 0.5 or less
  parameter real fz_khz = 26;                      // zero of the low-frequency shelf, negative where zt changes sign below it
  parameter real fp_khz = 600 from (0:inf);        // pole of the shelf, zt below it falls to zt fz/fp
  parameter real in_pa = 8 from [0:inf);           // input-referred white noise current, pA/rtHz
  parameter real vin_v = 0.62 from (0:inf);        // input level
  parameter real ihold_ua = 170 from [0:inf);      // input current at which vos_mv is given
  parameter real vcm_v = 1.25 from (0:inf);        // output common mode

  // TRIM
  parameter real vos_mv = 0;                       // differential output at code 10000, half high, ihold_ua in
  parameter real step_bit4_mv = 60;                // output step of each code bit, span high
  parameter real step_bit3_mv = 30;
  parameter real step_bit2_mv = 15;
  parameter real step_bit1_mv = 7.5;
  parameter real step_bit0_mv = 3.75;
  parameter real step_half_mv = 1.9;               // output rise when half falls
  parameter real span_low_ratio = 0.5 from (0:inf);  // trim steps with span low against span high

  // The input is sensed across 1 Ohm, so the photodiode adds no pole of its own.
  // The fitted pair already holds the input's.
  localparam real rin_ohm = 1;
  localparam real swing_v = 0.02;                  // width of the logic thresholds

  real w0, wp, isense, target, vd, trim_mv, span_gain;

  analog function real high;
    input pin, supply;
    real pin, supply;
    high = 0.5*(1 + tanh((pin - supply/2)/swing_v));
  endfunction

  analog begin
    w0 = 2*`M_PI*f0_mhz*1e6;
    wp = 2*`M_PI*fp_khz*1e3;

    // INPUT
    isense = (V(iin, vss) - vin_v)/rin_ohm;
    I(iin, vss) <+ isense;
    I(iin, vss) <+ white_noise(in_pa*in_pa*1e-24, "input");

    // POLE PAIR
    // dy/dt = w0 w and dw/dt = w0 (target - y - w/q), in volts on two internal nodes
    target = zt_ohm*(isense - ihold_ua*1e-6);
    I(y) <+ ddt(V(y))/w0 - V(w);
    I(w) <+ ddt(V(w))/w0 - (target - V(y) - V(w)/q);

    // LOW-FREQUENCY SHELF
    // u follows y below fp, and taking (1 - fz/fp) u off y leaves (fz/fp + s/wp)/(1 + s/wp).
    I(u) <+ ddt(V(u))/wp - (V(y) - V(u));

    // TRIM
    span_gain = span_low_ratio + (1 - span_low_ratio)*high(V(span, vss), V(vdd, vss));
    trim_mv = step_bit4_mv*(high(V(code4, vss), V(vdd, vss)) - 1)
            + step_bit3_mv*high(V(code3, vss), V(vdd, vss))
            + step_bit2_mv*high(V(code2, vss), V(vdd, vss))
            + step_bit1_mv*high(V(code1, vss), V(vdd, vss))
            + step_bit0_mv*high(V(code0, vss), V(vdd, vss))
            + step_half_mv*(1 - high(V(half, vss), V(vdd, vss)));

    // OUTPUT
    vd = V(y) - (1 - fz_khz/fp_khz)*V(u) + 1e-3*(vos_mv + span_gain*trim_mv);
    V(outp, vss) <+ vcm_v + vd/2;
    V(outn, vss) <+ vcm_v - vd/2;
  end
endmodule
