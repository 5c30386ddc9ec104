vq_polyphase alone, trim sweep fed by the balun and loaded by the selector and the detector
.include $ROOT/cir/vq_bias.sp
.include $ROOT/cir/vq_balun.sp
.include $ROOT/cir/vq_polyphase.sp
.include $ROOT/cir/vq_selector.sp
.include $ROOT/cir/vq_strongarm.sp
.include $ROOT/cir/vq_dac.sp
.include $ROOT/cir/vq_detector.sp
.include $ROOT/bench/lib/vq_logic_drive.sp

.param fc=2.44e9
* the lead covers the tap skew's ringing after the carrier starts, and the run ends 0.5 ns after the last dwell
.param lead=40n dwell=8n edge=100p

vsupply vdd 0 {vdd}
vfc fc_ghz 0 {fc/1e9}
vcarrier carrier 0 sin(0 0.3557 {fc})
rsource carrier rf_in 50
ibias vdd ibias 50u

* calibrating: en high, output muted, comparator clock stopped
rclock clk 0 100
rpd pd 0 1k
ren vdd en 1k
ri i_data 0 1k
rq q_data 0 1k

.include $ROOT/bench/lib/code_steps.sp

xbias vdd 0 ibias pd en active on onb nbias vsel vq_bias
xbalun vdd 0 rf_in nbias on bp bn vcm vq_balun
xdut vdd 0 bp bn nbias on vtrim_i vtrim_q t0 t90 t180 t270 vq_polyphase
xsel vdd 0 nbias vsel t0 t90 t180 t270 i_data q_data done cal_error en pd rf_out vq_selector
xdet vdd 0 nbias vsel on t0 t90 t180 t270 clk cmp_en cmp vq_detector
xdac vdd 0 on onb vcm code4 code3 code2 code1 code0 vtrim_i vtrim_q vq_dac
rload rf_out 0 50

.save v(t0) v(t90) v(t180) v(t270) v(fc_ghz) v(vdd)
+ v(code4) v(code3) v(code2) v(code1) v(code0)
.tran 20p {lead+31*dwell+0.5n} 0 {1/(25*fc)}

.control
run
wrdata trim.dat v(t0) v(t90) v(t180) v(t270) v(fc_ghz) v(vdd) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
