* dac_leaf: bit-4 step of the trim DAC into the balun loads, vbd from the bias block
.include benches/supply.inc

* UNDRAWN BLOCKS
* The bias block is not a cell of the drawn configuration, so it comes in here.
.include spice/aurtide_bias.spice

Xbias ibias en span hold vbc vbf vbd vbp vbb vdd 0 aurtide_bias
Xdac code4 code3 code2 code1 code0 half dacp dacn vbd vdd 0 aurtide_dac
XRLP dacp 0 0 sky130_fd_pr__res_high_po w=5.73 l=30.2
XRLN dacn 0 0 sky130_fd_pr__res_high_po w=5.73 l=30.2

* hold high, as during the search
Ven en 0 {vdd}
Vspan span 0 {vdd}
Vhold hold 0 {vdd}

* CODES
* code4 rises at 200 ns, the other bits and half stay low.
Vstep code_step 0 pwl(0 0 200n 0 200.1n {vdd})
Vlow code_low 0 0
Rstep code_step code_step_in 50
Rlow code_low code_low_in 50
Xd4 code_step_in 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
Xd3 code_low_in 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
Xd2 code_low_in 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
Xd1 code_low_in 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
Xd0 code_low_in 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
Xdh code_low_in 0 0 vdd vdd half sky130_fd_sc_hd__buf_2

.control
save dacp dacn vbd vdd
tran 0.2n 400n
let vd = v(dacp) - v(dacn)
meas tran vd_low avg vd from=150n to=200n
meas tran vd_high avg vd from=350n to=400n
meas tran dacp_high avg v(dacp) from=350n to=400n
meas tran dacn_low avg v(dacn) from=350n to=400n
let vsg = v(vdd) - v(vbd)
meas tran vsg_unit avg vsg from=350n to=400n
let bit4_step_mv = (vd_high - vd_low)*1e3
let lsb_mv = bit4_step_mv/16
echo "bit4_step_mv = $&bit4_step_mv"
echo "lsb_mv = $&lsb_mv"
.endc
.end
