* runs: calibration, then a PRBS-15 window around its run of 15 ones and run of 14 zeros at 1 Gb/s
.include benches/supply.inc
.include benches/photodiode.inc
.include benches/load.inc
.include benches/cal_logic.inc
.include benches/startup.inc

* DATA
* 0 and 100 uA from 1.0 us. The 256-bit window from 1.512 us holds the last 64
* bits of the PRBS-15 period, which end on its run of 15 ones, and the first
* 192, which start on its run of 14 zeros. The 512 bits of the period ahead of
* the window are sent first as a lead-in, 1.4 to 2.3 time constants of the
* balun's AC coupling, so that the baseline enters the window close to its
* steady state under the repeated pattern.
.include benches/runs.inc

Xafe iin ibias en span code4 code3 code2 code1 code0 half cmp_clk q_buf outp outn vdd 0 aurtide_afe
.include spice/aurtide_afe.spice

Vspan span 0 {vdd}

* The flat extraction of the drawn top runs about a tenth faster with KLU.
.options klu

.control
save vdd outp outn done
tran 20p 1.771u 0 100p
let mid = v(vdd)[0]/2
meas tran t_done when v(done)=$&mid rise=1
let done_ns = t_done*1e9
echo "done_ns = $&done_ns"

* EYE RECORD
* eye.py reads the differential output on a uniform 20 ps grid.
linearize outp outn
let diff = v(outp) - v(outn)
wrdata runs_diff.txt diff
.endc
.end
