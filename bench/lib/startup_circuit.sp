* circuit of the start-up and restart decks: vq_bias and vq_dac with their loads
vsupply vdd 0 {vdd}

* 50 ua bias through a pmos mirror, so the pin floats up when the switch opens
isink bias_diode 0 50u
xbias_diode bias_diode bias_diode vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xbias_feed ibias bias_diode vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* en, pd and the code from buffer-like drivers
ren en_drive en 500
rpd pd_drive pd 500
vactive active_drive 0 0
ractive active_drive active 500
rcode4 code4_drive code4 500
rcode3 code3_drive code3 500
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* vcm from a divider standing in for the balun replica follower
rcm_top vdd vcm 26k
rcm_bottom vcm 0 10k
ccm vcm 0 2p

xbias vdd 0 ibias pd en active on onb nbias vsel vq_bias
xdac vdd 0 on onb vcm code4 code3 code2 code1 code0 vtrim_i vtrim_q vq_dac

* trim shunt gates of the polyphase, two per output
xshunt_i0 vcm vtrim_i vcm 0 sky130_fd_pr__nfet_01v8 w=3.45 l=0.5 ad=1.0 as=1.0 pd=7.48 ps=7.48
xshunt_i1 vcm vtrim_i vcm 0 sky130_fd_pr__nfet_01v8 w=3.45 l=0.5 ad=1.0 as=1.0 pd=7.48 ps=7.48
xshunt_q0 vcm vtrim_q vcm 0 sky130_fd_pr__nfet_01v8 w=3.45 l=0.5 ad=1.0 as=1.0 pd=7.48 ps=7.48
xshunt_q1 vcm vtrim_q vcm 0 sky130_fd_pr__nfet_01v8 w=3.45 l=0.5 ad=1.0 as=1.0 pd=7.48 ps=7.48

* selector bias load
rvsel vsel 0 1g
