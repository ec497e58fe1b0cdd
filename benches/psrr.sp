* psrr: differential output per volt of vdd, 50 uA held, half unit on dacp
.include benches/photodiode.inc
.include benches/load.inc

* SUPPLY AND REFERENCE
* The photodiode cathode stays on a clean copy of vdd, so the figure is the IP's own.
Vdd vdd 0 dc {vdd} ac 1
Vpd vdd_pd 0 {vdd}
Ibias vdd ibias 50u
Rbias vdd ibias 1meg

Xafe iin ibias en span code4 code3 code2 code1 code0 half cmp_clk q outp outn vdd 0 aurtide_afe
.include spice/aurtide_afe.spice

* DATA MODE AT THE RESET CODE
Ven en 0 {vdd}
Vspan span 0 {vdd}
* The code is set by parameters so that the second sweep can change it.
.param bit4=1 bit3=0
Vc4 code4 0 {bit4*vdd}
Vc3 code3 0 {bit3*vdd}
Vc2 code2 0 0
Vc1 code1 0 0
Vc0 code0 0 0
Vhalf half 0 0
Vclk cmp_clk 0 0
Iph vdd_pd iin 50u

.control
save outp outn iin
ac dec 10 1e5 2e9
let rej = db(mag(v(outp)-v(outn)))
meas ac reset_1m find rej at=1e6
meas ac reset_10m find rej at=1e7
meas ac reset_100m find rej at=1e8
meas ac reset_1g find rej at=1e9

* INPUT AT 100 MHZ AND 1 MHZ
* Only pins are probed, since a planted layout fault leaves the flat top
* with the top cell's labels alone.
let iin_gain = mag(v(iin))
meas ac iin_v find iin_gain at=1e8
meas ac iin_1m_v find iin_gain at=1e6
wrdata psrr_reset.txt rej

* CODE 01000
alterparam bit4=0
alterparam bit3=1
reset
ac dec 10 1e5 2e9
let rej = db(mag(v(outp)-v(outn)))
meas ac low_1m find rej at=1e6
meas ac low_10m find rej at=1e7
meas ac low_100m find rej at=1e8
meas ac low_1g find rej at=1e9
wrdata psrr_low.txt rej

* WORSE OF THE TWO CODES
let reset_1m = ac1.reset_1m
let reset_10m = ac1.reset_10m
let reset_100m = ac1.reset_100m
let reset_1g = ac1.reset_1g
let psrr_1mhz_db = (reset_1m gt low_1m)*reset_1m + (reset_1m le low_1m)*low_1m
let psrr_10mhz_db = (reset_10m gt low_10m)*reset_10m + (reset_10m le low_10m)*low_10m
let psrr_100mhz_db = (reset_100m gt low_100m)*reset_100m + (reset_100m le low_100m)*low_100m
let psrr_1ghz_db = (reset_1g gt low_1g)*reset_1g + (reset_1g le low_1g)*low_1g
echo "psrr_1mhz_db = $&psrr_1mhz_db"
echo "psrr_10mhz_db = $&psrr_10mhz_db"
echo "psrr_100mhz_db = $&psrr_100mhz_db"
echo "psrr_1ghz_db = $&psrr_1ghz_db"
echo "psrr_reset_100mhz_db = $&reset_100m"
echo "psrr_low_100mhz_db = $&low_100m"
echo "probe iin $&ac1.iin_v"
echo "probe 1mhz iin $&ac1.iin_1m_v"
.endc
.end
