* chain: calibration, then PRBS-7 of 0 and 100 uA at 1 Gb/s from 1.0 us
.include benches/supply.inc
.include benches/photodiode.inc
.include benches/load.inc
.include benches/cal_logic.inc
.include benches/startup.inc
.include benches/prbs7.inc

Xafe iin ibias en span code4 code3 code2 code1 code0 half cmp_clk q_buf outp outn vdd 0 aurtide_afe
.include spice/aurtide_afe.spice

Vspan span 0 {vdd}

* The flat extraction of the drawn top runs about a tenth faster with KLU.
.options klu

.control
save vdd iin outp outn done vdd#branch code4 code3 code2 code1 code0 cmp_clk
tran 20p 1.26u 0 100p
let mid = v(vdd)[0]/2
meas tran t_done when v(done)=$&mid rise=1
meas tran supply_a avg vdd#branch from=1.0u to=1.254u
let power_mw = -supply_a*v(vdd)[0]*1e3
let done_ns = t_done*1e9
echo "done_ns = $&done_ns"
echo "power_mw = $&power_mw"

* LEVELS AFTER CALIBRATION
let vd = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2
let settled = t_done + 30n
meas tran residue avg vd from=$&settled to=0.98u
meas tran out_cm avg vcm from=$&settled to=0.98u
meas tran iin_level avg v(iin) from=$&settled to=0.98u
let residue_mv = residue*1e3
let out_cm_v = out_cm
let iin_v = iin_level
echo "residue_mv = $&residue_mv"
echo "out_cm_v = $&out_cm_v"
echo "iin_v = $&iin_v"

* CALIBRATION TRACE FOR THE DATASHEET
* The first microsecond, resampled on a 0.25 ns grid to keep the record small.
let c4 = v(code4)
let c3 = v(code3)
let c2 = v(code2)
let c1 = v(code1)
let c0 = v(code0)
let cclk = v(cmp_clk)
let dn = v(done)
setplot new
let time = vector(4001)*0.25n
settype time time
setscale time
let vd = interpolate(tran1.vd)
let c4 = interpolate(tran1.c4)
let c3 = interpolate(tran1.c3)
let c2 = interpolate(tran1.c2)
let c1 = interpolate(tran1.c1)
let c0 = interpolate(tran1.c0)
let cclk = interpolate(tran1.cclk)
let dn = interpolate(tran1.dn)
wrdata cal_trace.txt vd c4 c3 c2 c1 c0 cclk dn
setplot tran1

* EYE RECORD
* eye.py reads the differential output on a uniform 20 ps grid.
linearize outp outn
let diff = v(outp) - v(outn)
wrdata chain_diff.txt diff
.endc
.end
