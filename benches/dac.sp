* dac: trim span and half-unit step at the buffer outputs, 50 uA held
.include benches/supply.inc
.include benches/photodiode.inc
.include benches/load.inc

Xafe iin ibias en span code4 code3 code2 code1 code0 half cmp_clk q outp outn vdd 0 aurtide_afe
.include spice/aurtide_afe.spice

Ven en 0 {vdd}
Vspan span 0 pwl(0 {vdd} 2400n {vdd} 2400.1n 0)
Vclk cmp_clk 0 0
Iph vdd_pd iin dc 50u

* CODE SEQUENCE
* 00000 until 400 ns, 11111 until 800 ns, then 10000 with the half unit
* on dacn until 1300 ns and on dacp after. A full-scale step kicks the
* common-source gate of the balun through its Cgd, and the kick decays with
* 25 ns while hold is high and 200 ns after, so each level is read late.
* From 2400 ns span is low, with 00000 and then 11111 from 2750 ns, and the
* half unit goes back to dacn so that hold is high again. The unit bias
* settles from the span change with about 60 ns.
Vlow code_low 0 pwl(0 0 400n 0 400.1n {vdd} 800n {vdd} 800.1n 0 2750n 0 2750.1n {vdd})
Vhigh code_high 0 pwl(0 0 400n 0 400.1n {vdd} 2400n {vdd} 2400.1n 0 2750n 0 2750.1n {vdd})
Vhalf half_src 0 pwl(0 {vdd} 1300n {vdd} 1300.1n 0 2400n 0 2400.1n {vdd})
Rlow code_low code_low_in 50
Rhigh code_high code_high_in 50
Rhalf half_src half_in 50
Xd4 code_high_in 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
Xd3 code_low_in 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
Xd2 code_low_in 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
Xd1 code_low_in 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
Xd0 code_low_in 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
Xdh half_in 0 0 vdd vdd half sky130_fd_sc_hd__buf_2

* The flat extraction of the drawn top runs about a tenth faster with KLU.
.options klu

.control
save outp outn
tran 100p 2950n
let vd = v(outp) - v(outn)
meas tran v_zero avg vd from=300n to=400n
meas tran v_full avg vd from=700n to=800n
meas tran v_mid avg vd from=1200n to=1300n
meas tran v_half avg vd from=2300n to=2400n
let span_mv = (v_full - v_zero)/2*1e3
let lsb_mv = (v_full - v_zero)/31*1e3
let half_step_lsb = (v_half - v_mid)*1e3/lsb_mv
echo "span_mv = $&span_mv"
echo "lsb_mv = $&lsb_mv"
echo "half_step_lsb = $&half_step_lsb"

* SPAN LOW
meas tran v_zero_low avg vd from=2680n to=2750n
meas tran v_full_low avg vd from=2880n to=2950n
let span_low_mv = (v_full_low - v_zero_low)/2*1e3
let lsb_low_mv = (v_full_low - v_zero_low)/31*1e3
echo "span_low_mv = $&span_low_mv"
echo "lsb_low_mv = $&lsb_low_mv"
.endc
.end
