* cal_low: offset calibration with span low and 50 uA held, then the low span of the same sample
.include benches/supply.inc
.include benches/photodiode.inc
.include benches/load.inc
.include benches/cal_logic.inc
.include benches/startup.inc

Xafe iin ibias en span trim4 trim3 trim2 trim1 trim0 trim_half cmp_clk q_buf outp outn vdd 0 aurtide_afe
.include spice/aurtide_afe.spice

Iph vdd_pd iin dc 50u
Vspan span 0 0

* TRIM READ-BACK
* 395 ns after the designed done, once the residue has been read twice, kit
* multiplexers hand the trim inputs to the bench: 00000, then 11111 from
* t_full, with the half unit on dacn so that hold is high. The ends are read
* 100 ns after each step, where the output lies within 0.4 mV of its final
* value (dac bench trace at tt).
.param t_force = {t_release + en_delay + 950n}
.param t_full = {t_force + 120n}
.csparam t_force = {t_force}
.csparam t_full = {t_full}
.csparam t_stop = {t_full + 120n}
Vforce force_src 0 pwl(0 0 {t_force} 0 {t_force + 100p} {vdd})
Vlevel level_src 0 pwl(0 0 {t_full} 0 {t_full + 100p} {vdd})
Rforce force_src force 50
Rlevel level_src level 50
Xmux4 code4 level force 0 0 vdd vdd trim4 sky130_fd_sc_hd__mux2_1
Xmux3 code3 level force 0 0 vdd vdd trim3 sky130_fd_sc_hd__mux2_1
Xmux2 code2 level force 0 0 vdd vdd trim2 sky130_fd_sc_hd__mux2_1
Xmux1 code1 level force 0 0 vdd vdd trim1 sky130_fd_sc_hd__mux2_1
Xmux0 code0 level force 0 0 vdd vdd trim0 sky130_fd_sc_hd__mux2_1
Xmuxh half vdd force 0 0 vdd vdd trim_half sky130_fd_sc_hd__mux2_1

* The flat extraction of the drawn top runs about a tenth faster with KLU.
.options klu

.control
save vdd outp outn clk rst_n done code4 code3 code2 code1 code0 cmp_clk
* A largest step of 300 ps gives the codes and residues of 100 ps to within
* 0.01 mV at the four corners, at about a third of the run time.
tran 50p $&t_stop 0 300p
let vd = v(outp) - v(outn)
let mid = v(vdd)[0]/2

* TIMING
meas tran t_rel when v(rst_n)=$&mid rise=1
meas tran t_done when v(done)=$&mid rise=1
meas tran t_edge when v(clk)=$&mid rise=1 td=$&t_rel
meas tran t_first_cmp when v(cmp_clk)=$&mid rise=1
let cal_time_ns = (t_done - t_rel)*1e9
let cal_cycles = floor((t_done - t_edge)/20n + 1e-3) + 1

* OFFSETS
* The residue is read twice, the second time after csg's 200 ns settling
* from the release of hold, which cal follows for a whole microsecond. The
* row takes the larger.
let before_from = t_first_cmp - 20n
let before_to = t_first_cmp - 1n
let after_from = t_done + 30n
let after_to = t_done + 90n
let late_from = t_done + 300n
let late_to = t_done + 360n
meas tran before avg vd from=$&before_from to=$&before_to
meas tran after avg vd from=$&after_from to=$&after_to
meas tran late avg vd from=$&late_from to=$&late_to
let offset_before_mv = abs(before)*1e3
let offset_after_30ns_signed_mv = after*1e3
let offset_after_300ns_signed_mv = late*1e3
let offset_after_30ns_mv = abs(after)*1e3
let offset_after_300ns_mv = abs(late)*1e3
let late_larger = offset_after_300ns_mv ge offset_after_30ns_mv
let offset_after_mv = late_larger*offset_after_300ns_mv + (1 - late_larger)*offset_after_30ns_mv
let offset_after_signed_mv = late_larger*offset_after_300ns_signed_mv + (1 - late_larger)*offset_after_30ns_signed_mv

* FINAL CODE
meas tran c4 find v(code4) at=$&after_to
meas tran c3 find v(code3) at=$&after_to
meas tran c2 find v(code2) at=$&after_to
meas tran c1 find v(code1) at=$&after_to
meas tran c0 find v(code0) at=$&after_to
let final_code = 16*(c4 gt mid) + 8*(c3 gt mid) + 4*(c2 gt mid) + 2*(c1 gt mid) + (c0 gt mid)

* REACH OF THE TRIM
* With the half unit on dacp the output can be set anywhere from the code
* 00000 end to the code 11111 end, each a half step above the level read
* here. An offset beyond either end leaves at least that distance.
let zero_from = t_full - 20n
let full_from = t_stop - 20n
meas tran v_zero_low avg vd from=$&zero_from to=$&t_full
meas tran v_full_low avg vd from=$&full_from to=$&t_stop
let half_step = (v_full_low - v_zero_low)/62
let low_end = v_zero_low + half_step
let high_end = v_full_low + half_step
let span_low_mv = (v_full_low - v_zero_low)/2*1e3
let unreachable_mv = 1e3*((low_end gt 0)*low_end + (high_end lt 0)*abs(high_end))
let beyond_span = (low_end gt 0) + (high_end lt 0)
let offset_after_reach_mv = offset_after_mv - unreachable_mv

echo "offset_before_mv = $&offset_before_mv"
echo "offset_after_mv = $&offset_after_mv"
echo "offset_after_signed_mv = $&offset_after_signed_mv"
echo "offset_after_30ns_mv = $&offset_after_30ns_mv"
echo "offset_after_300ns_mv = $&offset_after_300ns_mv"
echo "cal_time_ns = $&cal_time_ns"
echo "cal_cycles = $&cal_cycles"
echo "final_code = $&final_code"
echo "span_low_mv = $&span_low_mv"
echo "unreachable_mv = $&unreachable_mv"
echo "beyond_span = $&beyond_span"
echo "offset_after_reach_mv = $&offset_after_reach_mv"
.endc
.end
