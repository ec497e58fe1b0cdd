* comp_leaf: comparator decision time at 1 mV held, 50 MHz clock
Vdd vdd 0 {vdd}

* INPUT
* -1 mV for two cycles, then +1 mV and -1 mV for two cycles each, so that
* each measured decision follows one of the opposite sign. Each level starts
* 1 ns after a rising clock edge. The 300 Ohm and 100 fF stand for the
* buffer's output.
Vcm cm 0 1.25
Bd src_d 0 V = time < 31n ? -1m : time < 71n ? 1m : -1m
Bp src_p 0 V = v(cm) + 0.5*v(src_d)
Bn src_n 0 V = v(cm) - 0.5*v(src_d)
Rp src_p inp 300
Rn src_n inn 300
Cp inp 0 100f
Cn inn 0 100f

* CLOCK
Vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
Rclk clk_src clk_in 50
Xclk clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

Xcomp inp inn clk decision vdd 0 aurtide_comp
Xq decision 0 0 vdd vdd q sky130_fd_sc_hd__buf_1
Cq q 0 5f

.control
save vdd clk q
tran 10p 110n 0 100p
let mid = v(vdd)[0]/2

* q must rise after the third rising edge and fall after the fifth, each
* within the high phase.
meas tran t_edge3 when v(clk)=$&mid rise=3
meas tran t_edge5 when v(clk)=$&mid rise=5
let t_sample3 = t_edge3 + 9.9n
let t_sample5 = t_edge5 + 9.9n
meas tran t_rise when v(q)=$&mid rise=1 from=$&t_edge3 to=$&t_sample3
meas tran t_fall when v(q)=$&mid fall=1 from=$&t_edge5 to=$&t_sample5
let decision_rise_ps = (t_rise - t_edge3)*1e12
let decision_fall_ps = (t_fall - t_edge5)*1e12
let decision_1mv_ps = (decision_rise_ps + decision_fall_ps + abs(decision_rise_ps - decision_fall_ps))/2
echo "decision_rise_ps = $&decision_rise_ps"
echo "decision_fall_ps = $&decision_fall_ps"
echo "decision_1mv_ps = $&decision_1mv_ps"
.endc
.end
