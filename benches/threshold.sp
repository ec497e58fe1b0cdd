* threshold: decision threshold of the whole circuit at a fixed trim code, 50 MHz comparator clock
.include benches/supply.inc
.include benches/photodiode.inc
.include benches/load.inc

Xafe iin ibias en span code4 code3 code2 code1 code0 half cmp_clk q outp outn vdd 0 aurtide_afe
.include spice/aurtide_afe.spice

Ven en 0 {vdd}
Vspan span 0 {vdd}
Cq q 0 5f

* TRIM CODE
* Chosen in the control section, with half high as while the search runs
.param bit4 = 1 bit3 = 0 bit2 = 0 bit1 = 0 bit0 = 0
Vc4 code4_src 0 {bit4*vdd}
Vc3 code3_src 0 {bit3*vdd}
Vc2 code2_src 0 {bit2*vdd}
Vc1 code1_src 0 {bit1*vdd}
Vc0 code0_src 0 {bit0*vdd}
Vhalf half_src 0 {vdd}
Rc4 code4_src code4_in 50
Rc3 code3_src code3_in 50
Rc2 code2_src code2_in 50
Rc1 code1_src code1_in 50
Rc0 code0_src code0_in 50
Rhalf half_src half_in 50
Xd4 code4_in 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
Xd3 code3_in 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
Xd2 code2_in 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
Xd1 code1_in 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
Xd0 code0_in 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
Xdh half_in 0 0 vdd vdd half sky130_fd_sc_hd__buf_2

* COMPARATOR CLOCK
Vclk clk_src 0 pulse(0 {vdd} 40n 100p 100p 9.9n 20n)
Rclk clk_src clk_in 50
Xdclk clk_in 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2

* PHOTOCURRENT
* The operating points and the ac point see 50 uA. In the transient a
* parabola is added from t_on, falling to its lowest at t_mid and rising
* again, so dI/dt sweeps linearly through zero.
.param sweep_k = 0 t_on = 100n t_mid = 600n
Iph vdd_pd iin dc 50u ac 1
Bsweep vdd_pd iin I = time > t_on ? 0.5*sweep_k*((time - t_mid)*(time - t_mid) - (t_on - t_mid)*(t_on - t_mid)) : 0

* The flat extraction of the drawn top runs about a tenth faster with KLU.
.options klu

.control
save vdd outp outn cmp_clk q

* GAIN FROM THE PHOTOCURRENT
* With half high the common-source gate follows its replica, so the output
* moves by only a*I at DC, a few Ohm to tens of Ohm, but by b*dI/dt below the
* low corner. Both come from one ac point at 1 kHz. The sweep therefore
* drives dI/dt: a parabola of curvature k moves the output by b*k per second,
* 12 mV over the 1 us from t_on to its end, 0.24 mV a decision.
ac lin 1 1k 1k
let zt = v(outp) - v(outn)
let a_ohm = real(zt)
let b_ohm_s = imag(zt)/(2*pi*1k)
let sweep_k = 12m/(b_ohm_s*1u)
set sweep_k = $&sweep_k

* TRIM CODE
* The code whose output lies closest to the threshold at 50 uA, so that the
* sweep of 6 mV either side crosses it.
set best_code = 0
set best_gap = 1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let rest = $code
  let b4 = floor(rest/16)
  let rest = rest - 16*b4
  let b3 = floor(rest/8)
  let rest = rest - 8*b3
  let b2 = floor(rest/4)
  let rest = rest - 4*b2
  let b1 = floor(rest/2)
  let b0 = rest - 2*b1
  alterparam bit4 = $&b4
  alterparam bit3 = $&b3
  alterparam bit2 = $&b2
  alterparam bit1 = $&b1
  alterparam bit0 = $&b0
  reset
  op
  let gap = abs(v(outp) - v(outn))
  if gap lt $best_gap
    set best_code = $code
    set best_gap = $&gap
  end
end

* SWEEP
let rest = $best_code
let b4 = floor(rest/16)
let rest = rest - 16*b4
let b3 = floor(rest/8)
let rest = rest - 8*b3
let b2 = floor(rest/4)
let rest = rest - 4*b2
let b1 = floor(rest/2)
let b0 = rest - 2*b1
alterparam bit4 = $&b4
alterparam bit3 = $&b3
alterparam bit2 = $&b2
alterparam bit1 = $&b1
alterparam bit0 = $&b0
alterparam sweep_k = $sweep_k
reset
tran 50p 1.1u 0 100p

* DECISION THAT FLIPS Q
* step_mv shows how far the output moved between the last two decisions.
let mid = v(vdd)[0]/2
let vd = v(outp) - v(outn)
let t_flip = 0
meas tran t_flip when v(q)=$&mid rise=last
meas tran q_end find v(q) at=1095n
if (t_flip lt 250n) or (q_end lt mid)
  echo "no flip inside the sweep"
  quit 1
end
meas tran t_decided when v(cmp_clk)=$&mid rise=last to=$&t_flip
let t_before = t_decided - 100p
let t_before_last = t_before - 20n
meas tran vd_flip find vd at=$&t_before
meas tran vd_last find vd at=$&t_before_last
let threshold_mv = vd_flip*1e3
let step_mv = (vd_flip - vd_last)*1e3
let trim_code = $best_code
let i_flip_ua = (50u + 0.5*$sweep_k*((t_decided - 600n)^2 - (100n - 600n)^2))*1e6

echo "trim_code = $&trim_code"
echo "i_flip_ua = $&i_flip_ua"
echo "step_mv = $&step_mv"
echo "threshold_mv = $&threshold_mv"
.endc
.end
