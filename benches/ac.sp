* ac: differential transimpedance and bandwidth, 50 uA held, code 10000
.include benches/supply.inc
.include benches/photodiode.inc
.include benches/load.inc

Xafe iin ibias en span code4 code3 code2 code1 code0 half cmp_clk q outp outn vdd 0 aurtide_afe
.include spice/aurtide_afe.spice

* STATIC PINS
Ven en 0 {vdd}
Vspan span 0 {vdd}
Vc4 code4 0 {vdd}
Vc3 code3 0 0
Vc2 code2 0 0
Vc1 code1 0 0
Vc0 code0 0 0
Vhalf half 0 0
Vclk cmp_clk 0 0
Iph vdd_pd iin dc 50u ac 1

.control
op
ac dec 40 1e3 1e10
let zt = db(mag(v(outp)-v(outn)))
meas ac zt_10m find zt at=1e7
meas ac zt_at_100m find zt at=1e8
let path_ratio = mag(v(xafe.bn))/mag(v(xafe.bp))
meas ac balance find path_ratio at=1e8
let limit = zt_10m - 3
meas ac bw_hz when zt=limit fall=1
meas ac low_hz when zt=limit rise=1
meas ac peak_db max zt
let bw_mhz = bw_hz/1e6
let peaking_db = peak_db - zt_10m
echo "zt_dbohm = $&zt_at_100m"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"
echo "balance = $&balance"
let low_corner_khz = low_hz/1e3
echo "low_corner_khz = $&low_corner_khz"

* CURVE FOR THE DATASHEET
wrdata zt_curve.txt zt
.endc
.end
