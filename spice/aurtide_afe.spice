.subckt aurtide_afe iin ibias en span code4 code3 code2 code1 code0 half cmp_clk q outp outn vdd vss

* DIGITAL BOUNDARY
Xbuf_en en vss vss vdd vdd en_int sky130_fd_sc_hd__buf_2
Xbuf_span span vss vss vdd vdd span_int sky130_fd_sc_hd__buf_1
Xbuf_q decision vss vss vdd vdd q sky130_fd_sc_hd__buf_1
Xinv_hold half vss vss vdd vdd half_b sky130_fd_sc_hd__inv_1

* BIAS
Xbias ibias en_int span_int half vbc vbf vbd vbp vbb vdd vss aurtide_bias

* INPUT STAGE
Xrgc iin rgc_out rgc_g en_int vbb vdd vss aurtide_rgc
Xaux iin rgc_g vbc vbp vdd vss aurtide_aux

* BALUN AND TRIM
Xbalun rgc_out bp bn vbg ibias en_int half half_b vdd vss aurtide_balun
Xdac code4 code3 code2 code1 code0 half bp bn vbd vdd vss aurtide_dac

* OUTPUT
Xbuffer bp bn outp outn vbf vdd vss aurtide_buffer
Xcomp outp outn cmp_clk decision vdd vss aurtide_comp

.ends
