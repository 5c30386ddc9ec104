vq_core trim sweep, one transient for each of the 32 codes held from the operating point
* reference for the stepping trim bench: each code starts from its own operating point and is
* read over the last 4 ns of 60 ns, against 8 ns dwells in the stepping bench
.include $ROOT/cir/vq_bias.sp
.include $ROOT/cir/vq_balun.sp
.include $ROOT/cir/vq_polyphase.sp
.include $ROOT/cir/vq_selector.sp
.include $ROOT/cir/vq_strongarm.sp
.include $ROOT/cir/vq_dac.sp
.include $ROOT/cir/vq_detector.sp
.include $ROOT/cir/vq_core.sp
.include $ROOT/bench/lib/vq_logic_drive.sp

.param fc=2.44e9
.param b4=0 b3=0 b2=0 b1=0 b0=0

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
.tran 20p 60n 0 {1/(25*fc)}

.control
let code = 0
while code < 32
  let bit4 = floor(code / 16)
  let bit3 = floor(code / 8) - 2 * floor(code / 16)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit0 = code - 2 * floor(code / 2)
  alterparam b4 = $&bit4
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  reset
  run
  set fname = "trim_steady{$&code}.dat"
  wrdata $fname v(xcore.t0) v(xcore.t90) v(xcore.t180) v(xcore.t270) v(fc_ghz)
  let code = code + 1
end
.endc
.end
