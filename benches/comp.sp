* comp: decision time at 1 mV held, memory of the last decision, and input offset from a slow differential ramp
Vdd vdd 0 {vdd}

* INPUT
* Eighteen clock cycles see -1 mV twice, then +1, -1, +0.3 and -0.3 mV four
* times each, so that every level follows decisions of the opposite sign. q
* must rise in the third cycle and fall in the seventh. Each level starts 1 ns
* after a rising clock edge, once the latch has decided, so that the kickback
* filter has 19 ns to settle on it, as in the search from a code change to its
* decision. The ramp then runs from -10 to +10 mV over 2 us, 0.2 mV a decision.
.param t_ramp = 351n
.csparam t_ramp = {t_ramp}
Vcm cm 0 1.25
Bd src_d 0 V = time < 31n ? -1m : time < 111n ? 1m : time < 191n ? -1m : time < 271n ? 0.3m : time < t_ramp ? -0.3m : -10m + 10e3*(time - t_ramp)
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
save vdd clk q src_d xcomp.set_n xcomp.reset_n xcomp.filtered_p xcomp.filtered_n
tran 10p 2361n 0 100p
let mid = v(vdd)[0]/2

* HELD CYCLES
* set_n and reset_n both low puts q and qb high together. memory_mv is the
* largest gap between the differential at the input pair's gates and the
* source's, 300 ps before the clock crosses mid-supply (before the kick),
* over the 16 edges of the four held levels.
let both_low = (v(xcomp.set_n) lt mid) * (v(xcomp.reset_n) lt mid)
let gap = v(xcomp.filtered_p) - v(xcomp.filtered_n) - v(src_d)
let longest = 0
let memory = 0
let edge = 1
while edge le 18
  meas tran t_this when v(clk)=$&mid rise=$&edge
  let t_next = t_this + 20n
  meas tran both_low_cycle integ both_low from=$&t_this to=$&t_next
  if both_low_cycle gt longest
    let longest = both_low_cycle
  end
  if edge ge 3
    let t_before = t_this - 300p
    meas tran gap_edge find gap at=$&t_before
    if abs(gap_edge) gt memory
      let memory = abs(gap_edge)
    end
  end
  if edge eq 3
    let t_edge3 = t_this
  end
  if edge eq 7
    let t_edge7 = t_this
  end
  let edge = edge + 1
end
let both_low_ps = longest*1e12
let memory_mv = memory*1e3

* With mismatch, 1 mV may not flip q, so the figure is left out then.
let t_sample3 = t_edge3 + 9.9n
let t_sample7 = t_edge7 + 9.9n
let t_rise = 0
let t_fall = 0
meas tran t_rise when v(q)=$&mid cross=last from=$&t_edge3 to=$&t_sample3
meas tran t_fall when v(q)=$&mid cross=last from=$&t_edge7 to=$&t_sample7
meas tran q_high find v(q) at=$&t_sample3
meas tran q_low find v(q) at=$&t_sample7
let decided = (t_rise gt t_edge3) * (t_fall gt t_edge7) * (q_high gt mid) * (q_low lt mid)
if decided
  let decision_rise = t_rise - t_edge3
  let decision_fall = t_fall - t_edge7
  let decision_1mv_ps = (decision_rise + decision_fall + abs(decision_rise - decision_fall))/2*1e12
  echo "decision_1mv_ps = $&decision_1mv_ps"
else
  echo "q did not follow 1 mV within the cycle"
end

* RAMP
meas tran t_flip when v(q)=$&mid rise=last
meas tran q_end find v(q) at=2356n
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
echo "memory_mv = $&memory_mv"
.endc
.end
