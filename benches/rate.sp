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

* M1 SENSE
* A copy of M1 outside the IP, held at M1's own terminal voltages, carries
* its current. The drawn top is extracted flat, so M1's fingers cannot be
* probed by name.
Esense_md sense_md 0 xafe.rgc_out 0 1
Esense_mg sense_mg 0 xafe.rgc_g 0 1
Esense_ms sense_ms 0 iin 0 1
Xsense_m1 sense_md sense_mg sense_ms 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=3.63 as=5.08 pd=33.5 ps=40.2

* The flat extraction of the drawn top runs about a tenth faster with KLU.
.options klu

.control
save vdd outp outn done

save @m.xsense_m1.msky130_fd_pr__nfet_01v8_lvt[id]

tran 20p $&t_stop 0 100p
let mid = v(vdd)[0]/2
meas tran t_done when v(done)=$&mid rise=1
let done_ns = t_done*1e9
echo "done_ns = $&done_ns"

* M1 CURRENT
let m1_ua = @m.xsense_m1.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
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
