* comp: decision time at 1 mV held, and input offset from a slow differential ramp
Vdd vdd 0 {vdd}

* INPUT
* Five clock cycles see -1, +1, +1, -1 and -1 mV, so q must rise in the
* second and fall in the fourth. The ramp then runs from -10 to +10 mV over
* 2 us, 0.2 mV a decision.
.param t_ramp = 100n
.csparam t_ramp = {t_ramp}
Vcm cm 0 1.25
Bd src_d 0 V = time < 20n ? -1m : time < 60n ? 1m : time < t_ramp ? -1m : -10m + 10e3*(time - t_ramp)
Bp src_p 0 V = v(cm) + 0.5*v(src_d)
Bn src_n 0 V = v(cm) - 0.5*v(src_d)
Rp src_p inp 300
Rn src_n inn 300
Cp inp 0 100f
Cn inn 0 100f

* CLOCK
* The search's 50 MHz with 10 ns high throughout, so that every decision is
* made by the latch and the kickback filter recovers between decisions.
Vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
Rclk clk_src clk_in 50
Xclk clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

Xcomp inp inn clk decision vdd 0 aurtide_comp
Xq decision 0 0 vdd vdd q sky130_fd_sc_hd__buf_1
Cq q 0 5f

.control
save vdd clk q src_d xcomp.set_n xcomp.reset_n
tran 10p 2110n 0 100p
let mid = v(vdd)[0]/2

* HELD CYCLES
meas tran t_edge1 when v(clk)=$&mid rise=1
meas tran t_edge2 when v(clk)=$&mid rise=2
meas tran t_edge3 when v(clk)=$&mid rise=3
meas tran t_edge4 when v(clk)=$&mid rise=4
meas tran t_edge5 when v(clk)=$&mid rise=5
let t_sample2 = t_edge2 + 9.9n
let t_sample4 = t_edge4 + 9.9n
let t_held_end = t_edge5 + 20n
* With mismatch, 1 mV may not flip q, so the figure is left out then.
let t_rise = 0
let t_fall = 0
meas tran t_rise when v(q)=$&mid cross=last from=$&t_edge2 to=$&t_sample2
meas tran t_fall when v(q)=$&mid cross=last from=$&t_edge4 to=$&t_sample4
meas tran q_high find v(q) at=$&t_sample2
meas tran q_low find v(q) at=$&t_sample4
let decided = (t_rise gt t_edge2) * (t_fall gt t_edge4) * (q_high gt mid) * (q_low lt mid)
if decided
  let decision_rise = t_rise - t_edge2
  let decision_fall = t_fall - t_edge4
  let decision_1mv_ps = (decision_rise + decision_fall + abs(decision_rise - decision_fall))/2*1e12
  echo "decision_1mv_ps = $&decision_1mv_ps"
else
  echo "q did not follow 1 mV within the cycle"
end

* set_n and reset_n both low puts q and qb high together
let both_low = (v(xcomp.set_n) lt mid) * (v(xcomp.reset_n) lt mid)
meas tran both_low1 integ both_low from=$&t_edge1 to=$&t_edge2
meas tran both_low2 integ both_low from=$&t_edge2 to=$&t_edge3
meas tran both_low3 integ both_low from=$&t_edge3 to=$&t_edge4
meas tran both_low4 integ both_low from=$&t_edge4 to=$&t_edge5
meas tran both_low5 integ both_low from=$&t_edge5 to=$&t_held_end
let longest = both_low1
if both_low2 gt longest
  let longest = both_low2
end
if both_low3 gt longest
  let longest = both_low3
end
if both_low4 gt longest
  let longest = both_low4
end
if both_low5 gt longest
  let longest = both_low5
end
let both_low_ps = longest*1e12

* RAMP
meas tran t_flip when v(q)=$&mid rise=last
meas tran q_end find v(q) at=2105n
if (t_flip lt t_ramp + 20n) or (q_end lt mid)
  echo "threshold outside the ramp"
  quit 1
end
meas tran t_decided when v(clk)=$&mid rise=last to=$&t_flip
meas tran threshold find v(src_d) at=$&t_decided
let offset_mv = threshold*1e3
let decision_ps = (t_flip - t_decided)*1e12

echo "offset_mv = $&offset_mv"
echo "decision_ps = $&decision_ps"
echo "both_low_ps = $&both_low_ps"
.endc
.end
