.subckt vq_core vdd vss rf_in rf_out ibias clk pd en i_data q_data
+ active done cal_error cmp_en code4 code3 code2 code1 code0 cmp

xbias vdd vss ibias pd en active on onb nbias vsel vq_bias
xbalun vdd vss rf_in nbias on bp bn vcm vq_balun
xpoly vdd vss bp bn nbias on vtrim_i vtrim_q t0 t90 t180 t270 vq_polyphase
xsel vdd vss nbias vsel t0 t90 t180 t270 i_data q_data done cal_error en pd rf_out vq_selector
xdet vdd vss nbias vsel on t0 t90 t180 t270 clk cmp_en cmp vq_detector
xdac vdd vss on onb vcm code4 code3 code2 code1 code0 vtrim_i vtrim_q vq_dac

* estimated wire loads between blocks, 0.2 fF/um on metal 3 to 4 over substrate
* the drawn polyphase and selector bring their own wiring from extraction
cw_vcm vcm vss 10f
cw_nbias nbias vss 40f
cw_vsel vsel vss 20f
cw_on on vss 30f
cw_onb onb vss 30f
cw_rf_in rf_in vss 20f
cw_clk clk vss 10f
cw_cmp cmp vss 5f
.ends
