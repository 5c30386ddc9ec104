.subckt vq_logic_drive vdd vss active_in done_in error_in cmp_en_in
+ code4_in code3_in code2_in code1_in code0_in
+ active done cal_error cmp_en code4 code3 code2 code1 code0

* the logic's output cells, driven by the bench instead of the search
xbuf_active active_in vss vss vdd vdd active sky130_fd_sc_hd__buf_2
xbuf_done done_in vss vss vdd vdd done sky130_fd_sc_hd__buf_2
xbuf_error error_in vss vss vdd vdd cal_error sky130_fd_sc_hd__buf_2
xbuf_cmp_en cmp_en_in vss vss vdd vdd cmp_en sky130_fd_sc_hd__buf_2
xbuf_code4 code4_in vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xbuf_code3 code3_in vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xbuf_code2 code2_in vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xbuf_code1 code1_in vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xbuf_code0 code0_in vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
.ends
