vq_core wake-up, search through d_cosim, then the four symbols
.include ../cir/vq_bias.sp
.include ../cir/vq_balun.sp
.include ../cir/vq_polyphase.sp
.include ../cir/vq_selector.sp
.include ../cir/vq_strongarm.sp
.include ../cir/vq_dac.sp
.include $ROOT/cir/vq_detector.sp
.include $ROOT/cir/vq_core.sp
.include $ROOT/bench/lib/vq_cal_link.sp

.param fc=2.44e9

vsupply vdd 0 {vdd}
vfc fc_ghz 0 {fc/1e9}

* carrier, -5 dBm available from 50 ohm
vcarrier carrier 0 sin(0 0.3557 {fc})
rsource carrier rf_in 50

* bias current into the pin
ibias vdd ibias 50u

* clock, edges at 20 ns + k 40 ns
vclock clock_source 0 pulse(0 {vdd} 20n 0.5n 0.5n 19.5n 40n)
rclock clock_source clk 100

* pd released at 10 ns, en at 30 ns
vpd pd_source 0 pwl(0 {vdd} 10n {vdd} 10.5n 0)
rpd pd_source pd 1k
ven en_source 0 pwl(0 0 30n 0 30.5n {vdd})
ren en_source en 1k

* first symbol held 110 ns past the done edge at 1020 ns, then 90, 180 and 270 for 60 ns each
vi i_source 0 pwl(0 0 1190n 0 1190.5n {vdd})
ri i_source i_data 1k
vq q_source 0 pwl(0 0 1130n 0 1130.5n {vdd} 1250n {vdd} 1250.5n 0)
rq q_source q_data 1k

xcore vdd 0 rf_in rf_out ibias clk pd en i_data q_data
+ active done cal_error cmp_en code4 code3 code2 code1 code0 cmp vq_core
xlogic vdd 0 clk pd en cmp active done cal_error cmp_en code4 code3 code2 code1 code0 vq_cal_link

rload rf_out 0 50

.save v(rf_out) v(en) v(done) v(cal_error) v(i_data) v(q_data) v(vdd) v(fc_ghz) i(vsupply)
.save v(code4) v(code3) v(code2) v(code1) v(code0)
.save v(xcore.t0) v(xcore.t90) v(xcore.t180) v(xcore.t270)
.save v(clk) v(cmp) v(cmp_en) v(xcore.xdet.lp_p) v(xcore.xdet.lp_n)
* step cap 1/(24 fc), about 24 points a carrier cycle: with the terminated balun, runs at 1/(25 fc)
* stopped with a timestep too small at the clock edge after the search's last decision
* (integration notes)
.tran 20p 1310n 0 {1/(24*fc)}

.control
run
meas tran i_active avg i(vsupply) from=1060n to=1310n
let p_mw = -i_active * v(vdd)[0] * 1e3
echo "p_active_mw = $&p_mw"
let vdd_half = v(vdd)[0] / 2
meas tran code4_v find v(code4) at=1100n
meas tran code3_v find v(code3) at=1100n
meas tran code2_v find v(code2) at=1100n
meas tran code1_v find v(code1) at=1100n
meas tran code0_v find v(code0) at=1100n
let final_code = (code4_v gt vdd_half) * 16 + (code3_v gt vdd_half) * 8 + (code2_v gt vdd_half) * 4 + (code1_v gt vdd_half) * 2 + (code0_v gt vdd_half)
echo "final_code = $&final_code"
wrdata wake.dat v(rf_out) v(en) v(done) v(cal_error) v(i_data) v(q_data) v(vdd) v(fc_ghz)
wrdata wake_taps.dat v(xcore.t0) v(xcore.t90) v(xcore.t180) v(xcore.t270) v(fc_ghz)
wrdata wake_search.dat v(clk) v(cmp) v(cmp_en) v(xcore.xdet.lp_p) v(xcore.xdet.lp_n)
+ v(code4) v(code3) v(code2) v(code1) v(code0) v(vdd)
rusage totcputime
.endc
.end
