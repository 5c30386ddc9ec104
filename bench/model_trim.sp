vq_core trim sweep for the calibration model, the trim voltages written beside the taps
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
+ v(code4) v(code3) v(code2) v(code1) v(code0) v(xcore.vtrim_i) v(xcore.vtrim_q)

.control
run
wrdata model_trim.dat v(xcore.t0) v(xcore.t90) v(xcore.t180) v(xcore.t270) v(fc_ghz) v(vdd) v(code4) v(code3) v(code2) v(code1) v(code0) v(xcore.vtrim_i) v(xcore.vtrim_q)
.endc
.end
