comparator offset, ramp through the low-pass source impedance

.include ../cir/vq_strongarm.sp

.param vcm={0.2*vdd} span=20m cycles=200 period=40n start=60n

vdd vdd 0 {vdd}
von on 0 {vdd}

* clock with a buffer-like edge
vclk clk_src 0 pulse(0 {vdd} {start+0.005n} 0.2n 0.2n {period/2-0.2n} {period})
rclk clk_src clkc 300

* differential ramp of 0.1 mV per clock cycle from -10 mV to +10 mV
vinp cm_p 0 pwl(0 {vcm-span/4} {start} {vcm-span/4} {start+cycles*period} {vcm+span/4})
vinn cm_n 0 pwl(0 {vcm+span/4} {start} {vcm+span/4} {start+cycles*period} {vcm-span/4})

* same ladder as in vq_detector
xrap cm_p mid_p 0 sky130_fd_pr__res_high_po w=0.35 l=58.5
xrbp cm_p mid_p 0 sky130_fd_pr__res_high_po w=0.35 l=58.5
xran cm_n mid_n 0 sky130_fd_pr__res_high_po w=0.35 l=58.5
xrbn cm_n mid_n 0 sky130_fd_pr__res_high_po w=0.35 l=58.5
xc1p mid_p 0 sky130_fd_pr__cap_mim_m3_1 w=8.06 l=8.06
xc1n mid_n 0 sky130_fd_pr__cap_mim_m3_1 w=8.06 l=8.06
xr2p mid_p inp 0 sky130_fd_pr__res_high_po w=0.69 l=45.95
xr2n mid_n inn 0 sky130_fd_pr__res_high_po w=0.69 l=45.95
xc2p inp 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xc2n inn 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

xdut vdd 0 on clkc inp inn cmp vq_strongarm

.tran 0.1n 8.1u

.control
run
let vdiff = v(inp) - v(inn)

* first rising edge at 60.105 ns (start, 5 ps, half the rise), period 40 ns
let first_edge = 60.105e-9
let clock_period = 40e-9
let half = v(vdd)[0] / 2
meas tran t_first when v(cmp)=$&half rise=1 td=80n

* the decision was taken at the last rising clock edge before cmp rose
let edge = first_edge + floor((t_first - first_edge) / clock_period) * clock_period
meas tran vdec find vdiff at=$&edge
let offset = vdec * 1000
echo "offset_mv = $&offset"
.endc

.end
