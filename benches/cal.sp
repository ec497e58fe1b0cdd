* cal: start-up offset calibration with 50 uA held, en rising at the reset release
.include benches/supply.inc
.include benches/photodiode.inc
.include benches/load.inc
.include benches/cal_logic.inc
.include benches/startup.inc

Xafe iin ibias en span code4 code3 code2 code1 code0 half cmp_clk q_buf outp outn vdd 0 aurtide_afe
.include spice/aurtide_afe.spice

Iph vdd_pd iin dc 50u
Vspan span 0 {vdd}

* STOP 1060 NS AFTER THE DESIGNED DONE
.csparam t_stop = {t_release + en_delay + 1615n}

* SINK SENSE
Esense_sink sense_sink 0 ibias 0 1
Xsense_sink sense_sink sense_sink 0 0 sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=42.8 ps=64.1

* The flat extraction of the drawn top runs about a tenth faster with KLU.
.options klu

.control
save vdd iin outp outn clk rst_n done code4 code3 code2 code1 code0 cmp_clk xafe.vbg xafe.bp xafe.bn xafe.rgc_out xafe.vbp xafe.vbc
+ xafe.xbalun.stack xafe.xbalun.sfoot xafe.xbalun.csg xafe.xbalun.csr xafe.xbias.vbdd xafe.vbd @m.xsense_sink.msky130_fd_pr__nfet_01v8[vdsat]
* A largest step of 300 ps gives the codes and residues of 100 ps to within
* 0.01 mV at the four corners, at about a third of the run time.
tran 50p $&t_stop 0 300p
let vd = v(outp) - v(outn)
let mid = v(vdd)[0]/2

* TIMING
meas tran t_rel when v(rst_n)=$&mid rise=1
meas tran t_done when v(done)=$&mid rise=1
meas tran t_edge when v(clk)=$&mid rise=1 td=$&t_rel
meas tran t_first_cmp when v(cmp_clk)=$&mid rise=1
let cal_time_ns = (t_done - t_rel)*1e9
let cal_cycles = floor((t_done - t_edge)/20n + 1e-3) + 1

* OFFSETS
* The residue is read twice, since the bias filters and csg settle from the
* release of hold over several hundred ns. The row takes the larger.
let before_from = t_first_cmp - 20n
let before_to = t_first_cmp - 1n
let after_from = t_done + 30n
let after_to = t_done + 90n
let late_from = t_done + 1000n
let late_to = t_done + 1060n
meas tran before avg vd from=$&before_from to=$&before_to
meas tran after avg vd from=$&after_from to=$&after_to
meas tran late avg vd from=$&late_from to=$&late_to
let offset_before_mv = abs(before)*1e3
let offset_after_30ns_signed_mv = after*1e3
let offset_after_1us_signed_mv = late*1e3
let offset_after_30ns_mv = abs(after)*1e3
let offset_after_1us_mv = abs(late)*1e3
let late_larger = offset_after_1us_mv ge offset_after_30ns_mv
let offset_after_mv = late_larger*offset_after_1us_mv + (1 - late_larger)*offset_after_30ns_mv
let offset_after_signed_mv = late_larger*offset_after_1us_signed_mv + (1 - late_larger)*offset_after_30ns_signed_mv
let offset_drift_mv = offset_after_1us_signed_mv - offset_after_30ns_signed_mv

* VBP STEP AT THE RELEASE OF HOLD
let hold_from = t_done - 20n
let hold_to = t_done - 1n
meas tran vbp_hold avg v(xafe.vbp) from=$&hold_from to=$&hold_to
meas tran vbp_late avg v(xafe.vbp) from=$&late_from to=$&late_to
let vbp_step_mv = (vbp_late - vbp_hold)*1e3
meas tran vbp_first find v(xafe.vbp) at=$&t_first_cmp
meas tran vbc_first find v(xafe.vbc) at=$&t_first_cmp
meas tran vbc_late avg v(xafe.vbc) from=$&late_from to=$&late_to
let vbp_first_mv = (vbp_first - vbp_hold)*1e3
let vbc_first_mv = (vbc_first - vbc_late)*1e3

* STEPS OF THE HELD NODES AT THE RELEASE
* Each held node against the node that held it, 30 to 90 ns after done. The
* hold switches' charge leaves these steps, which then decay through the
* filters: csg through XRB in about 200 ns, vbg through XRF and vbd through
* XRDF in about 1.6 and 1 us.
let csg_gap = v(xafe.xbalun.csg) - v(xafe.xbalun.csr)
let vbg_gap = v(xafe.vbg) - v(xafe.xbalun.stack)
let vbd_gap = v(xafe.vbd) - v(xafe.xbias.vbdd)
meas tran csg_gap_avg avg csg_gap from=$&after_from to=$&after_to
meas tran vbg_gap_avg avg vbg_gap from=$&after_from to=$&after_to
meas tran vbd_gap_avg avg vbd_gap from=$&after_from to=$&after_to
let csg_step_mv = csg_gap_avg*1e3
let vbg_step_mv = vbg_gap_avg*1e3
let vbd_step_mv = vbd_gap_avg*1e3

* FINAL CODE AND BALUN LEVELS
* The drawn balun is simulated from its extraction, which holds XMCG and XMCS
* finger by finger, so their currents are not probed here.
meas tran c4 find v(code4) at=$&after_to
meas tran c3 find v(code3) at=$&after_to
meas tran c2 find v(code2) at=$&after_to
meas tran c1 find v(code1) at=$&after_to
meas tran c0 find v(code0) at=$&after_to
let final_code = 16*(c4 gt mid) + 8*(c3 gt mid) + 4*(c2 gt mid) + 2*(c1 gt mid) + (c0 gt mid)
meas tran vbg avg v(xafe.vbg) from=$&after_from to=$&after_to
meas tran bp avg v(xafe.bp) from=$&after_from to=$&after_to
meas tran bn avg v(xafe.bn) from=$&after_from to=$&after_to
meas tran rgc_out avg v(xafe.rgc_out) from=$&after_from to=$&after_to
let vbg_v = vbg

* VBG HEADROOM AND SETTLING
* The replica's sink runs at the density and length of the ibias diode, so the
* diode's saturation voltage stands for the sink's. It is read from a copy of
* the diode outside the IP, since the drawn top is extracted flat.
let sink_vds = v(xafe.xbalun.stack) - v(xafe.xbalun.sfoot)
meas tran sink_vds_avg avg sink_vds from=$&after_from to=$&after_to
meas tran sink_vdsat avg @m.xsense_sink.msky130_fd_pr__nfet_01v8[vdsat] from=$&after_from to=$&after_to
let sink_margin_v = sink_vds_avg - sink_vdsat
meas tran vbg_first find v(xafe.vbg) at=$&t_first_cmp
meas tran vbg_done find v(xafe.vbg) at=$&t_done
let vbg_first_mv = (vbg_first - vbg)*1e3
let vbg_done_mv = (vbg_done - vbg)*1e3
let bp_v = bp
let bn_v = bn
let mcg_vds_v = rgc_out - bp
meas tran iin avg v(iin) from=$&after_from to=$&after_to
let vcm = (v(outp) + v(outn))/2
meas tran out_cm avg vcm from=$&after_from to=$&after_to
let iin_v = iin
let out_cm_v = out_cm

echo "offset_before_mv = $&offset_before_mv"
echo "offset_after_mv = $&offset_after_mv"
echo "offset_after_signed_mv = $&offset_after_signed_mv"
echo "offset_after_30ns_mv = $&offset_after_30ns_mv"
echo "offset_after_30ns_signed_mv = $&offset_after_30ns_signed_mv"
echo "offset_after_1us_mv = $&offset_after_1us_mv"
echo "offset_after_1us_signed_mv = $&offset_after_1us_signed_mv"
echo "offset_drift_mv = $&offset_drift_mv"
echo "vbp_step_mv = $&vbp_step_mv"
echo "vbp_first_mv = $&vbp_first_mv"
echo "vbc_first_mv = $&vbc_first_mv"
echo "csg_step_mv = $&csg_step_mv"
echo "vbg_step_mv = $&vbg_step_mv"
echo "vbd_step_mv = $&vbd_step_mv"
echo "cal_time_ns = $&cal_time_ns"
echo "cal_cycles = $&cal_cycles"
echo "final_code = $&final_code"
echo "vbg_v = $&vbg_v"
echo "sink_margin_v = $&sink_margin_v"
echo "vbg_first_mv = $&vbg_first_mv"
echo "vbg_done_mv = $&vbg_done_mv"
echo "bp_v = $&bp_v"
echo "bn_v = $&bn_v"
echo "mcg_vds_v = $&mcg_vds_v"
echo "iin_v = $&iin_v"
echo "out_cm_v = $&out_cm_v"
.endc
.end
