* loop: regulated cascode local loop, Tian probe between aux.out and rgc.g
.include benches/supply.inc
.include benches/photodiode.inc
.include benches/load.inc

* UNDRAWN BLOCKS
* The drawn core's configuration lists only the drawn cells, so the bias and
* the buffer come in here. Where they are listed cells, these copies are dropped.
.include spice/aurtide_bias.spice
.include spice/aurtide_buffer.spice

Ven en 0 {vdd}
Iph vdd_pd iin 50u
Cwire_iin iin 0 30f

Xbias ibias en en 0 vbc vbf vbd vbp vbb vdd 0 aurtide_bias
Xrgc iin rgc_out probe_g en vbb vdd 0 aurtide_rgc
Xaux iin probe_a vbc vbp vdd 0 aurtide_aux
Xbalun rgc_out bp bn vbg ibias en 0 vdd vdd 0 aurtide_balun
Xbuffer bp bn outp outn vbf vdd 0 aurtide_buffer

* TIAN PROBE
Vprobe probe_a probe_g dc 0 ac 1
Iprobe 0 probe_a dc 0 ac 0

.control
op
ac dec 40 1e6 1e11
alter Vprobe acmag = 0
alter Iprobe acmag = 1
ac dec 40 1e6 1e11
let vv = ac1.v(probe_a)
let iv = ac1.i(vprobe)
let vi = ac2.v(probe_a)
let ii = ac2.i(vprobe)
let loop_gain = -1/(1 - 1/(2*(iv*vi - vv*ii) + vv + ii))
let lg_db = db(loop_gain)
let lg_ph = 180/pi*cph(loop_gain)
settype decibel lg_db
meas ac dc_gain_db find lg_db at=1e6
meas ac crossover_hz when lg_db=0 fall=1
meas ac phase_at_crossover find lg_ph when lg_db=0 fall=1
let phase_margin_deg = 180 + phase_at_crossover
let crossover_mhz = crossover_hz/1e6
echo "loop_gain_db = $&dc_gain_db"
echo "crossover_mhz = $&crossover_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
