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
* The operating points and the ac point see 50 uA, the transient the ramp.
.param i_start = 0 i_slope = 0 centre_mv = 0
.csparam centre_mv = {centre_mv}
Iph vdd_pd iin dc 50u ac 1 pwl(0 {i_start} 1.1u {i_start + i_slope*1.1u})

.control
save vdd outp outn cmp_clk q

* GAIN FROM THE PHOTOCURRENT
* With half high the common-source gate follows its replica, so a slow ramp
* moves the output by only a*I plus b*dI/dt once settled, about 0.1 mV/uA
* and 7 mV at 0.1 uA/ns at tt. Both come from one ac point at 1 kHz.
ac lin 1 1k 1k
let zt = v(outp) - v(outn)
let a_ohm = real(zt)
let b_ohm_s = imag(zt)/(2*pi*1k)
set a_ohm = $&a_ohm
set b_ohm_s = $&b_ohm_s

* RAMP DIRECTION
* The ramp runs so that the output rises. Where the common-source copy
* outweighs the common-gate path at DC (a_ohm below zero), the current falls,
* and the crossing must then lie 60 uA or more above zero.
if a_ohm ge 0
  set ramp_slope = 100
  set lowest_cross = 30u
else
  set ramp_slope = -100
  set lowest_cross = 60u
end

* TRIM CODE
* The code whose predicted crossing of centre_mv is the lowest photocurrent
* at or above lowest_cross, so that the ramp below stays at zero or more.
set best_code = 0
set best_current = 1
foreach code 12 13 14 15 16 17 18 19 20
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
  let vd_code = v(outp) - v(outn)
  let i_cross = 50u + (centre_mv*1m - vd_code - $b_ohm_s*$ramp_slope)/$a_ohm
  if (i_cross ge $lowest_cross) and (i_cross lt $best_current)
    set best_code = $code
    set best_current = $&i_cross
  end
end

* RAMP
* 0.1 uA/ns for 1.1 us, with the predicted crossing at 500 ns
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
let i_start = $best_current - $ramp_slope*500n
if i_start lt 0
  let i_start = 0
end
set i_start = $&i_start
alterparam i_start = $i_start
alterparam i_slope = $ramp_slope
reset
tran 50p 1.1u 0 100p

* DECISION THAT FLIPS Q
* The output settles onto the ramp within some 300 ns (longest at ss_hot),
* and step_mv shows how far it moved between the last two decisions.
let mid = v(vdd)[0]/2
let vd = v(outp) - v(outn)
let t_flip = 0
meas tran t_flip when v(q)=$&mid rise=last
meas tran q_end find v(q) at=1095n
if (t_flip lt 250n) or (q_end lt mid)
  echo "no flip inside the ramp"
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
let i_flip_ua = ($i_start + $ramp_slope*t_decided)*1e6

echo "trim_code = $&trim_code"
echo "i_flip_ua = $&i_flip_ua"
echo "step_mv = $&step_mv"
echo "threshold_mv = $&threshold_mv"
.endc
.end
