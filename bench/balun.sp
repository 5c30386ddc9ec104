vq_balun under the carrier, loaded by the rest of vq_core, code held at 10000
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

* clock stopped low, symbol 0 throughout
rclock clk 0 100
rpd pd 0 1k
ren vdd en 1k
ri i_data 0 1k
rq q_data 0 1k

* done high, cal_error low, code 10000
xdrive vdd 0 vdd vdd 0 0 vdd 0 0 0 0
+ active done cal_error cmp_en code4 code3 code2 code1 code0 vq_logic_drive
xcore vdd 0 rf_in rf_out ibias clk pd en i_data q_data
+ active done cal_error cmp_en code4 code3 code2 code1 code0 cmp vq_core

rload rf_out 0 50

.save v(vdd) v(fc_ghz) v(xcore.bp) v(xcore.bn) v(xcore.vcm) v(xcore.xdac.tap32)
.save v(xcore.xbalun.cs_g) v(xcore.xbalun.cs_d) v(xcore.xbalun.fol_p) v(xcore.xbalun.fol_n)
.save @m.xcore.xbalun.xcs.msky130_fd_pr__nfet_01v8[vth]
.save @m.xcore.xbalun.xfp_tail.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xbalun.xfn_tail.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xbalun.xfp.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xcore.xbalun.xfn.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xcore.xbalun.xcg.msky130_fd_pr__nfet_01v8[id]
.save @m.xcore.xbalun.xcs.msky130_fd_pr__nfet_01v8[id]
.save @m.xcore.xbalun.xpd.msky130_fd_pr__pfet_01v8[id]
.save @m.xcore.xbalun.xpm.msky130_fd_pr__pfet_01v8[id]
.save @m.xcore.xbalun.xpv.msky130_fd_pr__pfet_01v8[id]
.save @c.xcore.xbalun.xcop.c1[i] @c.xcore.xbalun.xcon.c1[i]
.tran 20p 100n 0 {1/(25*fc)}

.control
run
wrdata balun.dat v(fc_ghz) v(vdd) v(xcore.bp) v(xcore.bn) v(xcore.vcm) v(xcore.xdac.tap32)
+ v(xcore.xbalun.cs_g) v(xcore.xbalun.cs_d) v(xcore.xbalun.fol_p) v(xcore.xbalun.fol_n)
+ @m.xcore.xbalun.xcs.msky130_fd_pr__nfet_01v8[vth]
+ @m.xcore.xbalun.xfp_tail.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcore.xbalun.xfn_tail.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcore.xbalun.xfp.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xcore.xbalun.xfn.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xcore.xbalun.xcg.msky130_fd_pr__nfet_01v8[id]
+ @m.xcore.xbalun.xcs.msky130_fd_pr__nfet_01v8[id]
+ @m.xcore.xbalun.xpd.msky130_fd_pr__pfet_01v8[id]
+ @m.xcore.xbalun.xpm.msky130_fd_pr__pfet_01v8[id]
+ @m.xcore.xbalun.xpv.msky130_fd_pr__pfet_01v8[id]
+ @c.xcore.xbalun.xcop.c1[i] @c.xcore.xbalun.xcon.c1[i]
rusage totcputime
.endc
.end
