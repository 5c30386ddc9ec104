vq_core trim sweep, the code stepped through 0 to 31 in one transient
.include $ROOT/cir/vq_bias.sp
.include $ROOT/cir/vq_balun.sp
.include $ROOT/cir/vq_polyphase.sp
.include $ROOT/cir/vq_selector.sp
.include $ROOT/cir/vq_strongarm.sp
.include $ROOT/cir/vq_dac.sp
.include $ROOT/cir/vq_detector.sp
.include $ROOT/cir/vq_core.sp
.include $ROOT/bench/lib/vq_logic_drive.sp

.include $ROOT/bench/lib/trim_circuit.sp

.save v(xcore.t0) v(xcore.t90) v(xcore.t180) v(xcore.t270) v(fc_ghz) v(vdd)
+ v(code4) v(code3) v(code2) v(code1) v(code0)

.control
run
wrdata trim.dat v(xcore.t0) v(xcore.t90) v(xcore.t180) v(xcore.t270) v(fc_ghz) v(vdd) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
