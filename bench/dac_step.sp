trim dac step response, code 15 to 16, every tree switch turns
.include $ROOT/cir/vq_bias.sp
.include $ROOT/cir/vq_dac.sp

vsupply vdd 0 {vdd}

* 50 ua bias through a pmos mirror, as in the start-up bench
isink bias_diode 0 50u
xbias_diode bias_diode bias_diode vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xbias_feed ibias bias_diode vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* enabled from the start; the code pins from buffer-like drivers, 15 to 16 at 500 ns
ven en 0 {vdd}
vpd pd 0 0
vactive active 0 0
vcode4 code4_drive 0 pwl(0 0 500n 0 500.2n {vdd})
vcode3 code3_drive 0 pwl(0 {vdd} 500n {vdd} 500.2n 0)
vcode2 code2_drive 0 pwl(0 {vdd} 500n {vdd} 500.2n 0)
vcode1 code1_drive 0 pwl(0 {vdd} 500n {vdd} 500.2n 0)
vcode0 code0_drive 0 pwl(0 {vdd} 500n {vdd} 500.2n 0)
rcode4 code4_drive code4 500
rcode3 code3_drive code3 500
rcode2 code2_drive code2 500
rcode1 code1_drive code1 500
rcode0 code0_drive code0 500

* vcm from a divider standing in for the balun replica follower
rcm_top vdd vcm 26k
rcm_bottom vcm 0 10k
ccm vcm 0 2p

xbias vdd 0 ibias pd en active on onb nbias vsel vq_bias
xdac vdd 0 on onb vcm code4 code3 code2 code1 code0 vtrim_i vtrim_q vq_dac

* the two trim shunt gates of each output, and 40 fF for the trim roads, near the extracted polyphase's
* 30 to 38 fF on each trim net (to ground and to the gate lines)
xshunt_i0 vcm vtrim_i vcm 0 sky130_fd_pr__nfet_01v8 w=3.8 l=0.5 ad=1.102 as=1.102 pd=8.18 ps=8.18
xshunt_i1 vcm vtrim_i vcm 0 sky130_fd_pr__nfet_01v8 w=3.8 l=0.5 ad=1.102 as=1.102 pd=8.18 ps=8.18
xshunt_q0 vcm vtrim_q vcm 0 sky130_fd_pr__nfet_01v8 w=3.8 l=0.5 ad=1.102 as=1.102 pd=8.18 ps=8.18
xshunt_q1 vcm vtrim_q vcm 0 sky130_fd_pr__nfet_01v8 w=3.8 l=0.5 ad=1.102 as=1.102 pd=8.18 ps=8.18
cwire_i vtrim_i 0 40f
cwire_q vtrim_q 0 40f
rvsel vsel 0 1g

.save v(vtrim_i) v(vtrim_q) v(code4) v(vdd)
.tran 10p 600n 0 20p

.control
run
wrdata dac_step.dat v(vtrim_i) v(vtrim_q) v(code4) v(vdd)
.endc
.end
