vq_core output match at the carrier, each symbol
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
.param idata=0 qdata=0

vsupply vdd 0 {vdd}
rsource rf_in 0 50
ibias vdd ibias 50u

* transmitting with code 10000
rclock clk 0 100
rpd pd 0 1k
ren vdd en 1k
vi i_source 0 {idata*vdd}
ri i_source i_data 1k
vq q_source 0 {qdata*vdd}
rq q_source q_data 1k
xdrive vdd 0 vdd vdd 0 0 vdd 0 0 0 0
+ active done cal_error cmp_en code4 code3 code2 code1 code0 vq_logic_drive
xcore vdd 0 rf_in rf_out ibias clk pd en i_data q_data
+ active done cal_error cmp_en code4 code3 code2 code1 code0 cmp vq_core

* 50 ohm port, unit incident voltage wave
vport port 0 dc 0 ac 1
rport port rf_out 50

.ac lin 1 {fc} {fc}

.include $ROOT/bench/lib/s22_symbols.sp
.end
