vq_core power-down current, clock and carrier running, the logic as the kit's standard cells
.include ../cir/vq_bias.sp
.include ../cir/vq_balun.sp
.include ../cir/vq_polyphase.sp
.include ../cir/vq_selector.sp
.include ../cir/vq_strongarm.sp
.include ../cir/vq_dac.sp
.include $ROOT/cir/vq_detector.sp
.include $ROOT/cir/vq_core.sp
.include $ROOT/build/vq_cal_cells.sp

.param fc=2.44e9

vsupply vdd 0 {vdd}
vlogic_supply vdd_logic 0 {vdd}
vcarrier carrier 0 sin(0 0.3557 {fc})
rsource carrier rf_in 50

* 50 uA source on the same vdd, its reference branch on a supply of its own
vreference_supply vdd_reference 0 {vdd}
xreference_diode reference reference vdd_reference vdd_reference sky130_fd_pr__pfet_01v8
+ w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rreference reference 0 20k
xbias_source ibias reference vdd vdd sky130_fd_pr__pfet_01v8
+ w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

vclock clock_source 0 pulse(0 {vdd} 20n 0.5n 0.5n 19.5n 40n)
rclock clock_source clk 100
vpd pd_source 0 {vdd}
rpd pd_source pd 1k
ven en_source 0 {vdd}
ren en_source en 1k
ri i_data 0 1k
rq q_data 0 1k

xcore vdd 0 rf_in rf_out ibias clk pd en i_data q_data
+ active done cal_error cmp_en code4 code3 code2 code1 code0 cmp vq_core
xlogic vdd_logic 0 clk pd en cmp active done cal_error cmp_en code4 code3 code2 code1 code0
+ vq_cal_cells

rload rf_out 0 50

.save i(vsupply) i(vlogic_supply) v(vdd) v(xlogic.gated_clk)
+ v(active) v(done) v(cal_error) v(cmp_en) v(code4) v(code3) v(code2) v(code1) v(code0)
.tran 50p 300n 0 {1/(25*fc)}

.control
run
meas tran i_core avg i(vsupply) from=100n to=300n
meas tran i_logic avg i(vlogic_supply) from=100n to=300n
meas tran supply avg v(vdd) from=100n to=300n
let i_pd_ua = -(i_core + i_logic) * 1e6
let i_logic_ua = -i_logic * 1e6
echo "i_pd_ua = $&i_pd_ua"
echo "i_logic_ua = $&i_logic_ua"

* reset levels: code 10000, every other output low, gated clock held low
meas tran code4_level avg v(code4) from=100n to=300n
meas tran code3_level avg v(code3) from=100n to=300n
meas tran code2_level avg v(code2) from=100n to=300n
meas tran code1_level avg v(code1) from=100n to=300n
meas tran code0_level avg v(code0) from=100n to=300n
let half = supply / 2
let logic_code = 16 * (code4_level gt half) + 8 * (code3_level gt half) + 4 * (code2_level gt half)
let logic_code = logic_code + 2 * (code1_level gt half) + (code0_level gt half)
echo "logic_code = $&logic_code"

meas tran code4_low min v(code4) from=100n to=300n
meas tran code3_high max v(code3) from=100n to=300n
meas tran code2_high max v(code2) from=100n to=300n
meas tran code1_high max v(code1) from=100n to=300n
meas tran code0_high max v(code0) from=100n to=300n
meas tran active_high max v(active) from=100n to=300n
meas tran done_high max v(done) from=100n to=300n
meas tran error_high max v(cal_error) from=100n to=300n
meas tran cmp_en_high max v(cmp_en) from=100n to=300n
meas tran gated_clock_high max v(xlogic.gated_clk) from=100n to=300n
let low_limit = 0.1 * supply
let high_limit = 0.9 * supply
let off_reset = (code4_low lt high_limit) + (code3_high gt low_limit) + (code2_high gt low_limit)
let off_reset = off_reset + (code1_high gt low_limit) + (code0_high gt low_limit)
let off_reset = off_reset + (active_high gt low_limit) + (done_high gt low_limit)
let off_reset = off_reset + (error_high gt low_limit) + (cmp_en_high gt low_limit)
let logic_off_reset = off_reset + (gated_clock_high gt low_limit)
echo "logic_off_reset = $&logic_off_reset"
.endc
.end
