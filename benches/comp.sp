* comp: comparator input offset from a slow differential ramp
Vdd vdd 0 {vdd}

* INPUT RAMP
* -20 mV to +20 mV over 1000 ns, 0.2 mV between decisions at 200 MHz
Vcm cm 0 1.25
Bp src_p 0 V = v(cm) + 0.5*(-20m + 40e3*time)
Bn src_n 0 V = v(cm) - 0.5*(-20m + 40e3*time)
Rp src_p inp 300
Rn src_n inn 300
Cp inp 0 100f
Cn inn 0 100f

* CLOCK
Vclk clk_src 0 pulse(0 {vdd} 2.4n 100p 100p 2.4n 5n)
Rclk clk_src clk_in 50
Xclk clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

Xcomp inp inn clk decision vdd 0 aurtide_comp
Xq decision 0 0 vdd vdd q sky130_fd_sc_hd__buf_1
Cq q 0 5f

.control
tran 10p 1000n 0 100p
let half_vdd = v(vdd)[0]/2
meas tran t_flip when v(q)=half_vdd rise=last
if t_flip < 3n
  echo "comparator never flipped"
  quit 1
end
* clock edge that made the flip
let edges = floor((t_flip - 2.45n)/5n)
let t_edge = 2.45n + edges*5n
let offset_mv = (-20m + 40e3*t_edge)*1e3
let decision_ps = (t_flip - t_edge)*1e12
echo "offset_mv = $&offset_mv"
echo "decision_ps = $&decision_ps"
.endc
.end
