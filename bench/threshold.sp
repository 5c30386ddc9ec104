vq_core detector gain, null and in-loop comparator threshold, balun to comparator output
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
meas tran out12_p avg v(xcore.xdet.lp_p) from=150n to=160n
meas tran out12_n avg v(xcore.xdet.lp_n) from=150n to=160n
let out12 = out12_p - out12_n
* a vector stays in its own plot after reset, so the first output is kept in a variable
set output12 = "$&out12"
wrdata detector12.dat v(xcore.t0) v(xcore.t90) v(xcore.t180) v(xcore.t270) v(fc_ghz) v(xcore.xdet.lp_p) v(xcore.xdet.lp_n)
alterparam b4 = 1
alterparam b3 = 0
alterparam b2 = 1
reset
run
meas tran out20_p avg v(xcore.xdet.lp_p) from=150n to=160n
meas tran out20_n avg v(xcore.xdet.lp_n) from=150n to=160n
let out20 = out20_p - out20_n
wrdata detector20.dat v(xcore.t0) v(xcore.t90) v(xcore.t180) v(xcore.t270) v(fc_ghz) v(xcore.xdet.lp_p) v(xcore.xdet.lp_n)

* threshold at code 16, clocked, the probe cancelling the expected output and ramping 12 mV
* across it in 12 decisions (about 3.6 percent of the probe reaches the low-pass)
let probe_centre = -0.5 * ($output12 + out20) / 0.03
let probe_first = probe_centre - 0.2
let probe_last = probe_centre + 0.2
alterparam b2 = 0
alterparam clocked = 1
alterparam rprobe = 1e6
alterparam probe_start = $&probe_first
alterparam probe_stop = $&probe_last
alterparam tstop = 600n
reset
run
wrdata threshold.dat v(clk) v(cmp) v(xcore.xdet.lp_p) v(xcore.xdet.lp_n)
.endc
.end
