vq_core open loop, code held at 10000 by the bench, the four symbols
.include ../cir/vq_bias.sp
.include ../cir/vq_balun.sp
.include ../cir/vq_polyphase.sp
.include ../cir/vq_selector.sp
.include ../cir/vq_strongarm.sp
.include ../cir/vq_dac.sp
.include $ROOT/cir/vq_detector.sp
.include $ROOT/cir/vq_core.sp
.include $ROOT/bench/lib/vq_logic_drive.sp

.param fc=2.44e9

vsupply vdd 0 {vdd}
vfc fc_ghz 0 {fc/1e9}
vcarrier carrier 0 sin(0 0.3557 {fc})
rsource carrier rf_in 50
ibias vdd ibias 50u

* clock stopped low, so the comparator stays in reset
rclock clk 0 100
rpd pd 0 1k
ren vdd en 1k

* transmitting from the settled operating point, 45 ns a symbol
vi i_source 0 pwl(0 0 90n 0 90.5n {vdd})
ri i_source i_data 1k
vq q_source 0 pwl(0 0 45n 0 45.5n {vdd} 135n {vdd} 135.5n 0)
rq q_source q_data 1k

* done high, cal_error low, code 10000
xdrive vdd 0 vdd vdd 0 0 vdd 0 0 0 0
+ active done cal_error cmp_en code4 code3 code2 code1 code0 vq_logic_drive
xcore vdd 0 rf_in rf_out ibias clk pd en i_data q_data
+ active done cal_error cmp_en code4 code3 code2 code1 code0 cmp vq_core

rload rf_out 0 50

.save v(rf_out) v(en) v(done) v(cal_error) v(i_data) v(q_data) v(vdd) v(fc_ghz) i(vsupply)
.save v(xcore.t0) v(xcore.t90) v(xcore.t180) v(xcore.t270) v(xcore.bp) v(xcore.bn)
* signal levels inside the drawn blocks, whose extracted netlists keep the schematic's net names
.save v(xcore.xpoly.out_a) v(xcore.xpoly.out_b) v(xcore.xpoly.out_c) v(xcore.xpoly.out_d)
.save v(xcore.xpoly.gate_a) v(xcore.xpoly.gate_b) v(xcore.xpoly.gate_c) v(xcore.xpoly.gate_d)
.save v(xcore.xsel.follower_gate)
.tran 20p 180n 0 {1/(25*fc)}

.control
run
meas tran i_active avg i(vsupply) from=15n to=180n
let p_mw = -i_active * v(vdd)[0] * 1e3
echo "p_active_mw = $&p_mw"
wrdata openloop.dat v(rf_out) v(en) v(done) v(cal_error) v(i_data) v(q_data) v(vdd) v(fc_ghz)
+ v(xcore.t0) v(xcore.t90) v(xcore.t180) v(xcore.t270) v(xcore.bp) v(xcore.bn)
wrdata openloop_levels.dat v(xcore.xpoly.out_a) v(xcore.xpoly.out_b) v(xcore.xpoly.out_c) v(xcore.xpoly.out_d)
+ v(xcore.xpoly.gate_a) v(xcore.xpoly.gate_b) v(xcore.xpoly.gate_c) v(xcore.xpoly.gate_d)
+ v(xcore.xsel.follower_gate)
rusage totcputime
.endc
.end
