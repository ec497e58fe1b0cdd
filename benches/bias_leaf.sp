* bias_leaf: bias output currents into copies of their loads, 50 uA of ibias
.include benches/supply.inc

* signoff drops this copy where the block is a listed cell
.include spice/aurtide_bias.spice

Ven en 0 {vdd}
Vhold hold 0 0
Xbias ibias en en hold vbc vbf vbd vbp vbb vdd 0 aurtide_bias

* LOADS
* Drains sit at their in-circuit levels at tt (whole-circuit operating point,
* code 10000).
Vdf df 0 1.21
XLF df vbf vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.25 nf=16 ad=11.6 as=13.1 pd=91 ps=103
Vdp dp 0 1.43
XLP dp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=107 ps=128
Vdb db 0 1.35
XLB db vbb bsrc vdd sky130_fd_pr__pfet_01v8 w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=85.5 ps=107
XLBS vdd bsrc 0 sky130_fd_pr__res_high_po w=5.73 l=22
Vdu du 0 1.05
XLD du vbd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* M3 runs as a cascode on a copy of M2. A servo sets the copy's gate, as the
* regulated cascode's loop sets M2's, for XMPL's 220 uA at M2's design VDS of
* 0.354 V. M3's current then departs from 220 uA as far as vbc moves M2 off
* that VDS.
Vdc dc 0 1.43
XLC dc vbc mid 0 sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.1 pd=91 ps=103
XLM mid gate2 0 0 sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.1 pd=91 ps=103
Vmref mref 0 0.354
XLMR mref gate2 0 0 sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.1 pd=91 ps=103
Bservo gate2 0 V = 0.6 + 1e6*(220e-6 + i(Vmref))

* DAC REFERENCE COPY
* The unit current follows the balun loads' resistance by design, so its
* design value is a quarter of a copy of the XRD branch at the same corner.
Vref_sense vdd ref_top 0
XLRD ref_top ref 0 sky130_fd_pr__res_high_po w=0.35 l=109
XLRM ref ref 0 0 sky130_fd_pr__nfet_01v8 w=80 l=4 nf=4 ad=11.6 as=17.4 pd=85.16 ps=127.74

.control
op
let i_vbf = i(vdf)*1e6
let i_vbp = i(vdp)*1e6
let i_vbb = i(vdb)*1e6
let i_vbd = i(vdu)*1e6
let i_vbc = -i(vdc)*1e6
let unit = i(vref_sense)*1e6/4
let dev_vbf = 100*abs(i_vbf/450 - 1)
let dev_vbp = 100*abs(i_vbp/220 - 1)
let dev_vbb = 100*abs(i_vbb/160 - 1)
let dev_vbd = 100*abs(i_vbd/unit - 1)
let dev_vbc = 100*abs(i_vbc/220 - 1)
let worst_pct = max(max(max(dev_vbf, dev_vbp), max(dev_vbb, dev_vbd)), dev_vbc)
echo "i_vbf_ua = $&i_vbf"
echo "i_vbp_ua = $&i_vbp"
echo "i_vbb_ua = $&i_vbb"
echo "i_vbd_ua = $&i_vbd"
echo "i_unit_ua = $&unit"
echo "i_vbc_ua = $&i_vbc"
echo "mid_v = $&v(mid)"
echo "worst_pct = $&worst_pct"
.endc
.end
