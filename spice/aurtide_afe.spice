.subckt aurtide_afe iin ibias en span code4 code3 code2 code1 code0 half cmp_clk q outp outn vdd vss

* DIGITAL BOUNDARY
Xbuf_en en vss vss vdd vdd en_int sky130_fd_sc_hd__buf_2
Xbuf_span span vss vss vdd vdd span_int sky130_fd_sc_hd__buf_1
Xbuf_q decision vss vss vdd vdd q sky130_fd_sc_hd__buf_1

* BIAS
Xbias ibias en_int vbc vbf vbd vdd vss aurtide_bias

* INPUT STAGE
Xrgc iin rgc_out rgc_g en_int vdd vss aurtide_rgc
Xaux iin rgc_g vbc vdd vss aurtide_aux

* BALUN AND TRIM
Xbalun rgc_out bp bn vbg en_int half vdd vss aurtide_balun
Xdac code4 code3 code2 code1 code0 half span_int bp bn vbd vdd vss aurtide_dac

* OUTPUT
Xbuffer bp bn outp outn vbf vdd vss aurtide_buffer
Xcomp outp outn cmp_clk decision vdd vss aurtide_comp

* WIRE LOADS
* Estimates for the bump and the routing between cells, until extraction.
Cwire_iin iin vss 30f
Cwire_g rgc_g vss 5f
Cwire_rgc rgc_out vss 10f
Cwire_bp bp vss 15f
Cwire_bn bn vss 15f
Cwire_outp outp vss 10f
Cwire_outn outn vss 10f
.ends
