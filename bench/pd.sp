vq_core power-down current, clock and carrier running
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

* clock gate of the logic, GATE = !pd, as the kit's transistors
xgate_inverter pd 0 0 vdd vdd pd_n sky130_fd_sc_hd__inv_1
xclock_gate clk pd_n 0 0 vdd vdd gated_clock sky130_fd_sc_hd__dlclkp_1
* clock pins of about 21 flops
cgated_clock gated_clock 0 40f

* logic outputs at their reset values: code 10000, everything else low
xdrive vdd 0 0 0 0 0 vdd 0 0 0 0
+ active done cal_error cmp_en code4 code3 code2 code1 code0 vq_logic_drive
xcore vdd 0 rf_in rf_out ibias clk pd en i_data q_data
+ active done cal_error cmp_en code4 code3 code2 code1 code0 cmp vq_core

rload rf_out 0 50

.save i(vsupply) v(gated_clock) v(ibias)
.tran 50p 300n 0 {1/(25*fc)}

.control
run
meas tran i_supply avg i(vsupply) from=100n to=300n
meas tran gated_clock_max max v(gated_clock) from=100n to=300n
let i_pd_ua = -i_supply * 1e6
echo "i_pd_ua = $&i_pd_ua"
.endc
.end
