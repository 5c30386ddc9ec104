* circuit of the trim decks
.param fc=2.44e9
* the lead is 40 ns because the tap skew rings for about 30 ns after the carrier starts
* the run ends 0.5 ns after the last dwell, so code 31 settles behind the slow corner's buffer delay and the wrap to code 0 stays shorter than a glitch
.param lead=40n dwell=8n edge=100p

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

.include $ROOT/bench/lib/code_steps.sp
xcore vdd 0 rf_in rf_out ibias clk pd en i_data q_data
+ active done cal_error cmp_en code4 code3 code2 code1 code0 cmp vq_core

rload rf_out 0 50

.tran 20p {lead+31*dwell+0.5n} 0 {1/(25*fc)}
