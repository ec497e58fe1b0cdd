* wake: en low for 1 us with 50 uA of light, then calibration from en and PRBS-7 at 1 Gb/s
.include benches/supply.inc
.include benches/photodiode.inc
.include benches/load.inc
.include benches/cal_logic.inc

* CLOCK, RESET AND ENABLE
* rst_n is held low across the rising clock edges at 10 and 30 ns, so that
* the logic sees a real release, and stays high while en is low.
.param t_release=45n
.param t_wake=1u
Vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
Rclk clk_src clk 50
Cclk clk 0 5f
Vrst rst_src 0 pwl(0 0 {t_release} 0 {t_release+100p} {vdd})
Rrst rst_src rst_n 50
Crst rst_n 0 5f
Ven en_src 0 pwl(0 0 {t_wake} 0 {t_wake+100p} {vdd})
Ren en_src en 50
Cen en 0 5f

* STREAM
* 50 uA from time zero, then data 1 us after en rises, as in the chain bench.
.param unit=1n
.param t_data={t_wake + 1u}
.param i_hold=50u
.include benches/prbs7_rate.inc

Xafe iin ibias en span code4 code3 code2 code1 code0 half cmp_clk q_buf outp outn vdd 0 aurtide_afe
.include spice/aurtide_afe.spice

Vspan span 0 {vdd}

.csparam unit_ps = {unit*1e12}
.csparam start_ns = {t_data*1e9}
.csparam skip = {prbs_lead_in}
.csparam count = {prbs_bits - prbs_lead_in}
.csparam t_stop = {t_data + prbs_bits*unit + 3.1n}

* The flat extraction of the drawn top runs about a tenth faster with KLU.
.options klu

.control
save vdd en outp outn done
tran 20p $&t_stop 0 100p
let mid = v(vdd)[0]/2
meas tran t_en when v(en)=$&mid rise=1
meas tran t_done when v(done)=$&mid rise=1
let wake_ns = (t_done - t_en)*1e9
echo "wake_ns = $&wake_ns"

* EYE RECORD
linearize outp outn
let diff = v(outp) - v(outn)
wrdata wake_diff.txt diff
echo "unit_ps $&unit_ps start_ns $&start_ns skip $&skip count $&count" > wake_timing.txt
.endc
.end
