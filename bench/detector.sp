vq_core detector gain and null at two codes, balun to low-pass output (bench/threshold.sp adds the clocked threshold run)
.include ../cir/vq_bias.sp
.include ../cir/vq_balun.sp
.include ../cir/vq_polyphase.sp
.include ../cir/vq_selector.sp
.include ../cir/vq_strongarm.sp
.include ../cir/vq_dac.sp
.include $ROOT/cir/vq_detector.sp
.include $ROOT/cir/vq_core.sp
.include $ROOT/bench/lib/vq_logic_drive.sp

.include $ROOT/bench/lib/detector_circuit.sp

* codes 12 and 20 bracket mid-scale
.control
run
wrdata detector12.dat v(xcore.t0) v(xcore.t90) v(xcore.t180) v(xcore.t270) v(fc_ghz) v(xcore.xdet.lp_p) v(xcore.xdet.lp_n)
alterparam b4 = 1
alterparam b3 = 0
alterparam b2 = 1
reset
run
wrdata detector20.dat v(xcore.t0) v(xcore.t90) v(xcore.t180) v(xcore.t270) v(fc_ghz) v(xcore.xdet.lp_p) v(xcore.xdet.lp_n)
.endc
.end
