* offset calibration logic, co-simulated from build/rtl/aurtide_cal.vvp
* Digital vectors are listed MSB first. The logic input vector is
* din[3:0] = clk rst_n en q and the output vector is
* dout[7:0] = trim[4] trim[3] trim[2] trim[1] trim[0] half done cmp_clk.
* Hold rst_n low across at least two rising clk edges at the start. The
* logic inputs start at 0, so a reset that is low from time zero makes no
* edge and the logic is only cleared by the clock.
* The bench must provide the node vdd.

* INPUT BRIDGES
acal_in [clk rst_n en q_buf] [cal_clk_d cal_rst_n_d cal_en_d cal_q_d] cal_adc
.model cal_adc adc_bridge in_low={vdd/2-0.02} in_high={vdd/2+0.02}
+ rise_delay=10p fall_delay=10p

* LOGIC
* The 100 ps output delay leaves the shim room to cut an analog step short
* after an output change. With 10 ps, one ff_cold mismatch sample stopped
* with a time reversal in the shim.
acal_logic [cal_clk_d cal_rst_n_d cal_en_d cal_q_d]
+ [cal_code4_d cal_code3_d cal_code2_d cal_code1_d cal_code0_d cal_half_d cal_done_d cal_cmp_clk_d]
+ cal_cosim
.model cal_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/aurtide_cal.vvp"]
+ delay=100p

* OUTPUT BRIDGES
acal_out [cal_code4_d cal_code3_d cal_code2_d cal_code1_d cal_code0_d cal_half_d cal_done_d cal_cmp_clk_d]
+ [cal_code4_a cal_code3_a cal_code2_a cal_code1_a cal_code0_a cal_half_a cal_done_a cal_cmp_clk_a]
+ cal_dac
.model cal_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

* OUTPUT BUFFERS
Xcal_buf_code4 cal_code4_a 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
Xcal_buf_code3 cal_code3_a 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
Xcal_buf_code2 cal_code2_a 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
Xcal_buf_code1 cal_code1_a 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
Xcal_buf_code0 cal_code0_a 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
Xcal_buf_half cal_half_a 0 0 vdd vdd half sky130_fd_sc_hd__buf_2
Xcal_buf_done cal_done_a 0 0 vdd vdd done sky130_fd_sc_hd__buf_2
Xcal_buf_cmp_clk cal_cmp_clk_a 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
