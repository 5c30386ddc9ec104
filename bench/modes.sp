vq_core mode changes at tt: en glitch, second enable, en before pd, pd mid-search, no carrier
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

* carrier, removed at 4.4 us for the last search
vcarrier_gate carrier_gate 0 pwl(0 1 4400n 1 4401n 0)
bcarrier carrier 0 v = 0.3557 * sin(2 * pi * fc * time) * v(carrier_gate)
rsource carrier rf_in 50
ibias vdd ibias 50u

* clock, edges at 20 ns + k 40 ns
vclock clock_source 0 pulse(0 {vdd} 20n 0.5n 0.5n 19.5n 40n)
rclock clock_source clk 100

* en: rises at 30 ns, 30 ns glitch between the edges at 540 and 580 ns, low from 1610 to
* 1700 ns, low from 2760 ns and high again at 2850 ns while pd is still high, low from 4400
* to 4450 ns
ven en_source 0 pwl(0 0 30n 0 30.5n {vdd} 545n {vdd} 545.5n 0 575n 0 575.5n {vdd}
+ 1610n {vdd} 1610.5n 0 1700n 0 1700.5n {vdd} 2760n {vdd} 2760.5n 0 2850n 0 2850.5n {vdd}
+ 4400n {vdd} 4400.5n 0 4450n 0 4450.5n {vdd})
ren en_source en 1k

* pd: released at 10 ns, high from 2800 to 2900 ns, and for 40 ns mid-search at 3300 ns
vpd pd_source 0 pwl(0 {vdd} 10n {vdd} 10.5n 0 2800n 0 2800.5n {vdd} 2900n {vdd} 2900.5n 0
+ 3300n 0 3300.5n {vdd} 3340n {vdd} 3340.5n 0)
rpd pd_source pd 1k

ri i_data 0 1k
rq q_data 0 1k

xcore vdd 0 rf_in rf_out ibias clk pd en i_data q_data
+ active done cal_error cmp_en code4 code3 code2 code1 code0 cmp vq_core
xlogic vdd 0 clk pd en cmp active done cal_error cmp_en code4 code3 code2 code1 code0 vq_cal_link

rload rf_out 0 50

.save v(vdd) v(rf_out) v(done) v(cal_error) v(active) v(code4) v(code3) v(code2) v(code1) v(code0)
* gear, because trapezoidal integration stops with a timestep too small at the balun's input
* when the core turns off with the carrier still driving it
.option method=gear
* step cap 1/(24 fc), about 24 points a carrier cycle: with the terminated balun, runs at 1/(25 fc)
* stopped with a timestep too small at the clock edge after the search's last decision
* (integration notes)
.tran 20p 5500n 0 {1/(24*fc)}

.control
run
let half = v(vdd)[0] / 2

* glitch
meas tran glitch_c0 find v(code0) at=1600n
meas tran glitch_c1 find v(code1) at=1600n
meas tran glitch_c2 find v(code2) at=1600n
meas tran glitch_c3 find v(code3) at=1600n
meas tran glitch_c4 find v(code4) at=1600n
meas tran glitch_done_v find v(done) at=1600n
meas tran glitch_error_v find v(cal_error) at=1600n
let glitch_code = (glitch_c4 gt half) * 16 + (glitch_c3 gt half) * 8 + (glitch_c2 gt half) * 4 + (glitch_c1 gt half) * 2 + (glitch_c0 gt half)
let glitch_done = glitch_done_v gt half
let glitch_cal_error = glitch_error_v gt half
echo "glitch_code = $&glitch_code"
echo "glitch_done = $&glitch_done"
echo "glitch_cal_error = $&glitch_cal_error"

* second
meas tran second_c0 find v(code0) at=2740n
meas tran second_c1 find v(code1) at=2740n
meas tran second_c2 find v(code2) at=2740n
meas tran second_c3 find v(code3) at=2740n
meas tran second_c4 find v(code4) at=2740n
meas tran second_done_v find v(done) at=2740n
meas tran second_error_v find v(cal_error) at=2740n
let second_code = (second_c4 gt half) * 16 + (second_c3 gt half) * 8 + (second_c2 gt half) * 4 + (second_c1 gt half) * 2 + (second_c0 gt half)
let second_done = second_done_v gt half
let second_cal_error = second_error_v gt half
echo "second_code = $&second_code"
echo "second_done = $&second_done"
echo "second_cal_error = $&second_cal_error"

* pd order
meas tran pd_order_c0 find v(code0) at=4380n
meas tran pd_order_c1 find v(code1) at=4380n
meas tran pd_order_c2 find v(code2) at=4380n
meas tran pd_order_c3 find v(code3) at=4380n
meas tran pd_order_c4 find v(code4) at=4380n
meas tran pd_order_done_v find v(done) at=4380n
meas tran pd_order_error_v find v(cal_error) at=4380n
let pd_order_code = (pd_order_c4 gt half) * 16 + (pd_order_c3 gt half) * 8 + (pd_order_c2 gt half) * 4 + (pd_order_c1 gt half) * 2 + (pd_order_c0 gt half)
let pd_order_done = pd_order_done_v gt half
let pd_order_cal_error = pd_order_error_v gt half
echo "pd_order_code = $&pd_order_code"
echo "pd_order_done = $&pd_order_done"
echo "pd_order_cal_error = $&pd_order_cal_error"

* no carrier
meas tran no_carrier_c0 find v(code0) at=5480n
meas tran no_carrier_c1 find v(code1) at=5480n
meas tran no_carrier_c2 find v(code2) at=5480n
meas tran no_carrier_c3 find v(code3) at=5480n
meas tran no_carrier_c4 find v(code4) at=5480n
meas tran no_carrier_done_v find v(done) at=5480n
meas tran no_carrier_error_v find v(cal_error) at=5480n
let no_carrier_code = (no_carrier_c4 gt half) * 16 + (no_carrier_c3 gt half) * 8 + (no_carrier_c2 gt half) * 4 + (no_carrier_c1 gt half) * 2 + (no_carrier_c0 gt half)
let no_carrier_done = no_carrier_done_v gt half
let no_carrier_cal_error = no_carrier_error_v gt half
echo "no_carrier_code = $&no_carrier_code"
echo "no_carrier_done = $&no_carrier_done"
echo "no_carrier_cal_error = $&no_carrier_cal_error"

meas tran active_in_glitch max v(active) from=547n to=574n
meas tran done_after_second_low max v(done) from=1612n to=2600n
meas tran muted_peak max v(rf_out) from=5300n to=5480n
let muted_peak_mv = muted_peak * 1000
echo "muted_peak_mv = $&muted_peak_mv"
.endc
.end
