* powerdown: supply current and input clamp with en low, dark, then 100 uA
.include benches/supply.inc
.include benches/photodiode.inc
.include benches/load.inc

Xafe iin ibias en span code4 code3 code2 code1 code0 half cmp_clk q outp outn vdd 0 aurtide_afe
.include spice/aurtide_afe.spice

* RESET STATE OF THE LOGIC
Ven en 0 0
Vspan span 0 {vdd}
Vc4 code4 0 {vdd}
Vc3 code3 0 0
Vc2 code2 0 0
Vc1 code1 0 0
Vc0 code0 0 0
Vhalf half 0 {vdd}
Vclk cmp_clk 0 0

* LIGHT FROM 1 US
Iph vdd_pd iin pwl(0 0 1u 0 1.1u 100u)

.control
save vdd iin i(vdd)
tran 1n 2u
let supply_ua = -i(vdd)*1e6
meas tran idle_ua avg supply_ua from=0.8u to=1u
let over_mv = (v(iin) - v(vdd))*1e3
meas tran iin_over_vdd_mv avg over_mv from=1.8u to=2u
echo "idle_ua = $&idle_ua"
echo "iin_over_vdd_mv = $&iin_over_vdd_mv"
.endc
.end
