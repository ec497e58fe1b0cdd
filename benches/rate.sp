* rate: calibration, then PRBS-7 of 0 and 100 uA at 1.25 Gb/s from 1.0 us
.include benches/supply.inc
.include benches/photodiode.inc
.include benches/load.inc
.include benches/cal_logic.inc
.include benches/startup.inc

* STREAM
* make modes sweeps rate_gbps and level_ua. The average photocurrent is held
* through calibration, and the bits swing from 0 to twice that.
.param rate_gbps=1.25
.param level_ua=50
.param unit={1n/rate_gbps}
.param t_data=1u
.param i_hold={level_ua*1u}
.include benches/prbs7_rate.inc

Xafe iin ibias en span code4 code3 code2 code1 code0 half cmp_clk q_buf outp outn vdd 0 aurtide_afe
.include spice/aurtide_afe.spice

Vspan span 0 {vdd}

* eye.py searches the phase over 3 ns after each boundary.
.csparam unit_ps = {unit*1e12}
.csparam start_ns = {t_data*1e9}
.csparam skip = {prbs_lead_in}
.csparam count = {prbs_bits - prbs_lead_in}
.csparam t_stop = {t_data + prbs_bits*unit + 3.1n}

.control
save vdd outp outn done

* M1 FINGERS
* Names of M1's six fingers in the extracted input stage, the lvt nfets of
* aurtide_rgc in the run folder's cells.spice. Magic numbers them in its own
* order, so the list must be read again whenever the drawn stage changes. A
* name that no longer exists stops the run with an ngspice error.
set m1_fingers = ( x1 x5 x6 x20 x21 x22 )
set m1_path = "@m.xafe.xrgc."
set m1_model = ".msky130_fd_pr__nfet_01v8_lvt[id]"
foreach finger $m1_fingers
  save $m1_path$finger$m1_model
end

tran 20p $&t_stop 0 100p
let mid = v(vdd)[0]/2
meas tran t_done when v(done)=$&mid rise=1
let done_ns = t_done*1e9
echo "done_ns = $&done_ns"

* M1 CURRENT
let m1_ua = 0*time
foreach finger $m1_fingers
  let m1_ua = m1_ua + $m1_path$finger$m1_model*1e6
end
let t_bits = start_ns*1e-9 + skip*unit_ps*1e-12
let t_end = t_bits + count*unit_ps*1e-12
let t_hold = start_ns*1e-9 - 50e-9
let t_light = start_ns*1e-9
meas tran m1_ones_min_ua min m1_ua from=$&t_bits to=$&t_end
meas tran m1_hold_ua avg m1_ua from=$&t_hold to=$&t_light

* EYE RECORD
linearize outp outn
let diff = v(outp) - v(outn)
wrdata rate_diff.txt diff
echo "unit_ps $&unit_ps start_ns $&start_ns skip $&skip count $&count" > rate_timing.txt
.endc
.end
