* buffer_leaf: output buffer bandwidth into 100 fF, driven through the balun's load
.include benches/supply.inc
.include benches/load.inc

* vbf from the bias block. signoff drops this copy where the block is a
* listed cell and simulates its extraction.
.include spice/aurtide_bias.spice

Ven en 0 {vdd}
Vhold hold 0 0
Xbias ibias en en hold vbc vbf vbd vbp vbb vdd 0 aurtide_bias
Xbuffer bp bn outp outn vbf vdd 0 aurtide_buffer

* BALUN OUTPUT
* A Thevenin source at bp's level behind a copy of the load XRLP
Vsp srcp 0 dc 0.44 ac 1
Vsn srcn 0 dc 0.44 ac 1 180
XRSP srcp bp 0 sky130_fd_pr__res_high_po w=5.73 l=30.2
XRSN srcn bn 0 sky130_fd_pr__res_high_po w=5.73 l=30.2

.control
op
echo "outp_v = $&v(outp)"
echo "vbf_v = $&v(vbf)"
ac dec 40 1e6 1e11
let gain_p = db(mag(v(outp)))
let gain_n = db(mag(v(outn)))
meas ac gain_p_db find gain_p at=1e7
meas ac gain_n_db find gain_n at=1e7
let limit_p = gain_p_db - 3
let limit_n = gain_n_db - 3
meas ac bw_p_hz when gain_p=limit_p fall=1
meas ac bw_n_hz when gain_n=limit_n fall=1
let bw_p_mhz = bw_p_hz/1e6
let bw_n_mhz = bw_n_hz/1e6
let bw_mhz = min(bw_p_mhz, bw_n_mhz)
echo "gain_p_db = $&gain_p_db"
echo "gain_n_db = $&gain_n_db"
echo "bw_p_mhz = $&bw_p_mhz"
echo "bw_n_mhz = $&bw_n_mhz"
echo "bw_mhz = $&bw_mhz"
.endc
.end
