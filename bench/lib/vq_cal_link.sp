.subckt vq_cal_link vdd vss clk pd en cmp active done cal_error cmp_en
+ code4 code3 code2 code1 code0

abridge_in [clk pd en cmp] [clk_d pd_d en_d cmp_d] to_logic
acal [clk_d pd_d en_d cmp_d]
+ [active_d done_d error_d cmp_en_d code4_d code3_d code2_d code1_d code0_d] vq_cal_logic
abridge_out [active_d done_d error_d cmp_en_d code4_d code3_d code2_d code1_d code0_d]
+ [active_l done_l error_l cmp_en_l code4_l code3_l code2_l code1_l code0_l] to_cells

* output cells of the logic
xbuf_active active_l vss vss vdd vdd active sky130_fd_sc_hd__buf_2
xbuf_done done_l vss vss vdd vdd done sky130_fd_sc_hd__buf_2
xbuf_error error_l vss vss vdd vdd cal_error sky130_fd_sc_hd__buf_2
xbuf_cmp_en cmp_en_l vss vss vdd vdd cmp_en sky130_fd_sc_hd__buf_2
xbuf_code4 code4_l vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xbuf_code3 code3_l vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xbuf_code2 code2_l vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuf_code1 code1_l vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuf_code0 code0_l vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2

* bridge delays default to 1 ns, which would skew the clock against the comparator
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_cells dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model vq_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/vq_cal"]
.ends
