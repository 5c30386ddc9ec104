vq_core detector gain and null, balun to low-pass output at two codes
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
.param b4=0 b3=1 b2=1 b1=0 b0=0

vsupply vdd 0 {vdd}
vfc fc_ghz 0 {fc/1e9}
vcarrier carrier 0 sin(0 0.3557 {fc})
rsource carrier rf_in 50
ibias vdd ibias 50u

* calibrating, output muted, comparator clock stopped low
rclock clk 0 100
rpd pd 0 1k
ren vdd en 1k
ri i_data 0 1k
rq q_data 0 1k

vb4 code4_in 0 {b4*vdd}
vb3 code3_in 0 {b3*vdd}
vb2 code2_in 0 {b2*vdd}
vb1 code1_in 0 {b1*vdd}
vb0 code0_in 0 {b0*vdd}
xdrive vdd 0 vdd 0 0 0 code4_in code3_in code2_in code1_in code0_in
+ active done cal_error cmp_en code4 code3 code2 code1 code0 vq_logic_drive
xcore vdd 0 rf_in rf_out ibias clk pd en i_data q_data
+ active done cal_error cmp_en code4 code3 code2 code1 code0 cmp vq_core

rload rf_out 0 50

.save v(xcore.t0) v(xcore.t90) v(xcore.t180) v(xcore.t270) v(fc_ghz)
.save v(xcore.xdet.lp_p) v(xcore.xdet.lp_n)
.tran 20p 200n 0 {1/(25*fc)}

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
