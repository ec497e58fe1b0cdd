* ground: differential output per volt of the IP's vss against the bench ground, 50 uA held, half unit on dacp
.include benches/load.inc

* SUPPLY AND REFERENCE
* The photodiode cathode, the reference current and the loads return to the
* bench ground (node 0). The IP's vss is a node of its own.
.param vss_ac=1 vdd_ac=0 iph_ac=0
Vss vss 0 dc 0 ac {vss_ac}
Vdd vdd 0 dc {vdd} ac {vdd_ac}
Vpd vdd_pd 0 {vdd}
Ibias vdd_pd ibias 50u
Rbias vdd_pd ibias 1meg

* PHOTODIODE AND BUMP
* As benches/photodiode.inc, with the bump's capacitance on the IP's vss.
Cpd vdd_pd iin 0.35p
Rpd vdd_pd iin 10k
Cbump iin vss 30f

Xafe iin ibias en span code4 code3 code2 code1 code0 half cmp_clk q outp outn vdd vss aurtide_afe
.include spice/aurtide_afe.spice

* DATA MODE AT THE RESET CODE
* The control pins follow the IP's own rails, as they would from the search
* logic on the same supply.
.param bit4=1 bit3=0
Ven en vdd 0
Vspan span vdd 0
Ec4 code4 vss vdd vss {bit4}
Ec3 code3 vss vdd vss {bit3}
Vc2 code2 vss 0
Vc1 code1 vss 0
Vc0 code0 vss 0
Vhalf half vss 0
Vclk cmp_clk vss 0
Iph vdd_pd iin dc 50u ac {iph_ac}

.control
save outp outn iin vss#branch vdd#branch vpd#branch

* RETURN CHECK
* Every ampere that the bench sources put into the IP must leave by its vss
* pin. A device tied to node 0 instead would show here.
op
let return_error_ua = (i(vss) + i(vdd) + i(vpd))*1e6
let vss_return_ua = i(vss)*1e6
echo "gnd_return_error_ua = $&return_error_ua"
echo "gnd_vss_return_ua = $&vss_return_ua"

* VSS ALONE, CODE 10000
ac dec 10 1e5 2e9
let out = db(mag(v(outp)-v(outn)))
let ypd = 1e-4 + j(2*pi*frequency*0.35e-12)
let pd_ua = mag(v(iin)*ypd)*1e6
meas ac gnd_reset_1m find out at=1e6
meas ac gnd_reset_10m find out at=1e7
meas ac gnd_reset_100m find out at=1e8
meas ac gnd_reset_1g find out at=1e9
meas ac gnd_pd_1m find pd_ua at=1e6
meas ac gnd_pd_100m find pd_ua at=1e8
meas ac gnd_pd_1g find pd_ua at=1e9

* VSS ALONE, CODE 01000
alterparam bit4=0
alterparam bit3=1
reset
ac dec 10 1e5 2e9
let out = db(mag(v(outp)-v(outn)))
meas ac gnd_low_1m find out at=1e6
meas ac gnd_low_10m find out at=1e7
meas ac gnd_low_100m find out at=1e8
meas ac gnd_low_1g find out at=1e9

* VDD AND VSS TOGETHER, CODE 10000
alterparam vdd_ac=1
alterparam bit4=1
alterparam bit3=0
reset
ac dec 10 1e5 2e9
let out = db(mag(v(outp)-v(outn)))
meas ac rail_reset_1m find out at=1e6
meas ac rail_reset_10m find out at=1e7
meas ac rail_reset_100m find out at=1e8
meas ac rail_reset_1g find out at=1e9

* VDD AND VSS TOGETHER, CODE 01000
alterparam bit4=0
alterparam bit3=1
reset
ac dec 10 1e5 2e9
let out = db(mag(v(outp)-v(outn)))
meas ac rail_low_1m find out at=1e6
meas ac rail_low_10m find out at=1e7
meas ac rail_low_100m find out at=1e8
meas ac rail_low_1g find out at=1e9

* TRANSIMPEDANCE FOR THE HAND FIGURE
* Supplies clean, 1 A of ac in the photocurrent.
alterparam vss_ac=0
alterparam vdd_ac=0
alterparam iph_ac=1
alterparam bit4=1
alterparam bit3=0
reset
ac dec 10 1e5 2e9
let zt = db(mag(v(outp)-v(outn)))
meas ac zt_1m find zt at=1e6
meas ac zt_100m find zt at=1e8
meas ac zt_1g find zt at=1e9

* WORSE OF THE TWO CODES
let gnd_1mhz_db = (ac1.gnd_reset_1m gt ac2.gnd_low_1m)*ac1.gnd_reset_1m + (ac1.gnd_reset_1m le ac2.gnd_low_1m)*ac2.gnd_low_1m
let gnd_10mhz_db = (ac1.gnd_reset_10m gt ac2.gnd_low_10m)*ac1.gnd_reset_10m + (ac1.gnd_reset_10m le ac2.gnd_low_10m)*ac2.gnd_low_10m
let gnd_100mhz_db = (ac1.gnd_reset_100m gt ac2.gnd_low_100m)*ac1.gnd_reset_100m + (ac1.gnd_reset_100m le ac2.gnd_low_100m)*ac2.gnd_low_100m
let gnd_1ghz_db = (ac1.gnd_reset_1g gt ac2.gnd_low_1g)*ac1.gnd_reset_1g + (ac1.gnd_reset_1g le ac2.gnd_low_1g)*ac2.gnd_low_1g
let rail_1mhz_db = (ac3.rail_reset_1m gt ac4.rail_low_1m)*ac3.rail_reset_1m + (ac3.rail_reset_1m le ac4.rail_low_1m)*ac4.rail_low_1m
let rail_10mhz_db = (ac3.rail_reset_10m gt ac4.rail_low_10m)*ac3.rail_reset_10m + (ac3.rail_reset_10m le ac4.rail_low_10m)*ac4.rail_low_10m
let rail_100mhz_db = (ac3.rail_reset_100m gt ac4.rail_low_100m)*ac3.rail_reset_100m + (ac3.rail_reset_100m le ac4.rail_low_100m)*ac4.rail_low_100m
let rail_1ghz_db = (ac3.rail_reset_1g gt ac4.rail_low_1g)*ac3.rail_reset_1g + (ac3.rail_reset_1g le ac4.rail_low_1g)*ac4.rail_low_1g
echo "gnd_1mhz_db = $&gnd_1mhz_db"
echo "gnd_10mhz_db = $&gnd_10mhz_db"
echo "gnd_100mhz_db = $&gnd_100mhz_db"
echo "gnd_1ghz_db = $&gnd_1ghz_db"
echo "rail_1mhz_db = $&rail_1mhz_db"
echo "rail_10mhz_db = $&rail_10mhz_db"
echo "rail_100mhz_db = $&rail_100mhz_db"
echo "rail_1ghz_db = $&rail_1ghz_db"

* HAND FIGURE
* Photodiode current per volt of vss times the transimpedance, first with iin
* taken to follow vss exactly, then with iin as simulated. What the second
* leaves of the output is the IP's own rejection of its vss.
let ypd_1m = sqrt(1e-8 + (2*pi*1e6*0.35e-12)^2)
let ypd_100m = sqrt(1e-8 + (2*pi*1e8*0.35e-12)^2)
let ypd_1g = sqrt(1e-8 + (2*pi*1e9*0.35e-12)^2)
let hand_1m = db(ypd_1m) + ac5.zt_1m
let hand_100m = db(ypd_100m) + ac5.zt_100m
let hand_1g = db(ypd_1g) + ac5.zt_1g
let input_1m = db(ac1.gnd_pd_1m*1e-6) + ac5.zt_1m
let input_100m = db(ac1.gnd_pd_100m*1e-6) + ac5.zt_100m
let input_1g = db(ac1.gnd_pd_1g*1e-6) + ac5.zt_1g
echo "gnd_zt_1mhz_dbohm = $&ac5.zt_1m"
echo "gnd_zt_100mhz_dbohm = $&ac5.zt_100m"
echo "gnd_zt_1ghz_dbohm = $&ac5.zt_1g"
echo "gnd_pd_1mhz_ua = $&ac1.gnd_pd_1m"
echo "gnd_pd_100mhz_ua = $&ac1.gnd_pd_100m"
echo "gnd_pd_1ghz_ua = $&ac1.gnd_pd_1g"
echo "gnd_hand_1mhz_db = $&hand_1m"
echo "gnd_hand_100mhz_db = $&hand_100m"
echo "gnd_hand_1ghz_db = $&hand_1g"
echo "gnd_input_1mhz_db = $&input_1m"
echo "gnd_input_100mhz_db = $&input_100m"
echo "gnd_input_1ghz_db = $&input_1g"
echo "gnd_reset_100mhz_db = $&ac1.gnd_reset_100m"
echo "gnd_low_100mhz_db = $&ac2.gnd_low_100m"
.endc
.end
