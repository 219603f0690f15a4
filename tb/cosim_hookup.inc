* logic inputs
acal_in [clk rst_n dec] [cal_clk_d cal_rst_n_d cal_dec_d] cal_adc
.model cal_adc adc_bridge (in_low={vdd/2} in_high={vdd/2}
+ rise_delay=100p fall_delay=100p)

* search logic in icarus, vectors most significant bit first
acal [cal_dec_d cal_rst_n_d cal_clk_d]
+ [cal_done_d cal_short_d cal_cmp_clk_d
+ cal_code5_d cal_code4_d cal_code3_d cal_code2_d cal_code1_d cal_code0_d] cal_logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/raklim_cal.vvp"]
+ delay=100p

* logic outputs
acal_out [cal_done_d cal_short_d cal_cmp_clk_d
+ cal_code5_d cal_code4_d cal_code3_d cal_code2_d cal_code1_d cal_code0_d]
+ [cal_done_a cal_short_a cal_cmp_clk_a
+ cal_code5_a cal_code4_a cal_code3_a cal_code2_a cal_code1_a cal_code0_a] cal_dac
.model cal_dac dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=50p t_fall=50p)

* output buffers
xcal_buf_done    cal_done_a    0 0 vdd vdd done    sky130_fd_sc_hd__buf_2
xcal_buf_short   cal_short_a   0 0 vdd vdd short   sky130_fd_sc_hd__buf_2
xcal_buf_cmp_clk cal_cmp_clk_a 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
xcal_buf_code5   cal_code5_a   0 0 vdd vdd code5   sky130_fd_sc_hd__buf_2
xcal_buf_code4   cal_code4_a   0 0 vdd vdd code4   sky130_fd_sc_hd__buf_2
xcal_buf_code3   cal_code3_a   0 0 vdd vdd code3   sky130_fd_sc_hd__buf_2
xcal_buf_code2   cal_code2_a   0 0 vdd vdd code2   sky130_fd_sc_hd__buf_2
xcal_buf_code1   cal_code1_a   0 0 vdd vdd code1   sky130_fd_sc_hd__buf_2
xcal_buf_code0   cal_code0_a   0 0 vdd vdd code0   sky130_fd_sc_hd__buf_2
