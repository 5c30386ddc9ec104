.subckt vq_dac vdd vss on onb vcm code4 code3 code2 code1 code0 vtrim_i vtrim_q replica_width=2

* constant-gm reference
xmirror pmos_gate pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ weak inversion keeps the feeds' headroom near 0.15 v
xfeed nmos_gate pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches xmirror
xdiode nmos_gate nmos_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ trim length, narrow for strong inversion at 4 ua
xwide pmos_gate nmos_gate degeneration vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ four times xdiode
xdegeneration degeneration vss vss sky130_fd_pr__res_high_po w=0.35 l=18.6 $ 19 kohm sets 4 ua at tt

* enable and start-up
xoff pmos_gate on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the mirror off
* kick is charged by the rising edge of on and holds xstart on until the reference pulls it down through xrelease, so a stalled reference is always restarted and no current flows once it runs.
xkick on kick sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 ff, ten times the node's own capacitance
xstart pmos_gate kick vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pulls the mirror on, current limited by the length
xrelease kick nmos_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slow release lets the loop pass its unstable point

* string feeds and replica
xfeed_i vtrim_i pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ 0.4 of the reference, 1.8 ua, about 11 mv a step at tt
xfeed_q vtrim_q pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ matches xfeed_i
xreplica base base vcm vss sky130_fd_pr__nfet_01v8 w={replica_width} l=0.5 ad={replica_width*0.29} as={replica_width*0.29} pd={2*(replica_width+0.29)} ps={2*(replica_width+0.29)} $ trim shunt copy

* code complement
xinvert4_n code4_n code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static load only
xinvert4_p code4_n code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static load only
xinvert3_n code3_n code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static load only
xinvert3_p code3_n code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static load only
xinvert2_n code2_n code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static load only
xinvert2_p code2_n code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static load only
xinvert1_n code1_n code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static load only
xinvert1_p code1_n code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static load only
xinvert0_n code0_n code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static load only
xinvert0_p code0_n code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static load only

* i string
* switch widths scale inversely with their segments, so the on-resistance adds a gain error rather than a step error. each switch sits in its own well, tied to the segment top.
xi_unit16_0 vtrim_i i_16_1 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xi_unit16_1 i_16_1 i_16_2 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xi_unit16_2 i_16_2 i_16_3 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xi_unit16_3 i_16_3 i_16_4 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xi_unit16_4 i_16_4 i_16_5 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xi_unit16_5 i_16_5 i_16_6 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xi_unit16_6 i_16_6 i_16_7 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xi_unit16_7 i_16_7 i_16_8 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xi_unit16_8 i_16_8 i_16_9 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xi_unit16_9 i_16_9 i_16_10 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xi_unit16_10 i_16_10 i_16_11 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xi_unit16_11 i_16_11 i_16_12 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xi_unit16_12 i_16_12 i_16_13 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xi_unit16_13 i_16_13 i_16_14 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xi_unit16_14 i_16_14 i_16_15 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xi_unit16_15 i_16_15 i_tap8 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xi_bypass16 i_tap8 code4 vtrim_i vtrim_i sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ only 0.2 v of overdrive at ss_cold, so its on-resistance sets the step error there
xi_unit8_0 i_tap8 i_8_1 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xi_unit8_1 i_8_1 i_8_2 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xi_unit8_2 i_8_2 i_8_3 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xi_unit8_3 i_8_3 i_8_4 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xi_unit8_4 i_8_4 i_8_5 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xi_unit8_5 i_8_5 i_8_6 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xi_unit8_6 i_8_6 i_8_7 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xi_unit8_7 i_8_7 i_tap4 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xi_bypass8 i_tap4 code3 i_tap8 i_tap8 sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ only 0.2 v of overdrive at ss_cold, so its on-resistance sets the step error there
xi_unit4_0 i_tap4 i_4_1 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xi_unit4_1 i_4_1 i_4_2 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xi_unit4_2 i_4_2 i_4_3 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xi_unit4_3 i_4_3 i_tap2 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xi_bypass4 i_tap2 code2 i_tap4 i_tap4 sky130_fd_pr__pfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ only 0.2 v of overdrive at ss_cold, so its on-resistance sets the step error there
xi_unit2_0 i_tap2 i_2_1 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xi_unit2_1 i_2_1 i_tap1 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xi_bypass2 i_tap1 code1 i_tap2 i_tap2 sky130_fd_pr__pfet_01v8 w=192 l=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ only 0.2 v of overdrive at ss_cold, so its on-resistance sets the step error there
xi_unit1_0 i_tap1 base vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xi_bypass1 base code0 i_tap1 i_tap1 sky130_fd_pr__pfet_01v8 w=384 l=0.15 ad=111.36 as=111.36 pd=768.58 ps=768.58 $ only 0.2 v of overdrive at ss_cold, so its on-resistance sets the step error there

* q string
* the extra unit at the bottom gives 32 - code steps
xq_unit16_0 vtrim_q q_16_1 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xq_unit16_1 q_16_1 q_16_2 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xq_unit16_2 q_16_2 q_16_3 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xq_unit16_3 q_16_3 q_16_4 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xq_unit16_4 q_16_4 q_16_5 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xq_unit16_5 q_16_5 q_16_6 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xq_unit16_6 q_16_6 q_16_7 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xq_unit16_7 q_16_7 q_16_8 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xq_unit16_8 q_16_8 q_16_9 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xq_unit16_9 q_16_9 q_16_10 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xq_unit16_10 q_16_10 q_16_11 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xq_unit16_11 q_16_11 q_16_12 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xq_unit16_12 q_16_12 q_16_13 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xq_unit16_13 q_16_13 q_16_14 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xq_unit16_14 q_16_14 q_16_15 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xq_unit16_15 q_16_15 q_tap8 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xq_bypass16 q_tap8 code4_n vtrim_q vtrim_q sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ only 0.2 v of overdrive at ss_cold, so its on-resistance sets the step error there
xq_unit8_0 q_tap8 q_8_1 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xq_unit8_1 q_8_1 q_8_2 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xq_unit8_2 q_8_2 q_8_3 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xq_unit8_3 q_8_3 q_8_4 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xq_unit8_4 q_8_4 q_8_5 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xq_unit8_5 q_8_5 q_8_6 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xq_unit8_6 q_8_6 q_8_7 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xq_unit8_7 q_8_7 q_tap4 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xq_bypass8 q_tap4 code3_n q_tap8 q_tap8 sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ only 0.2 v of overdrive at ss_cold, so its on-resistance sets the step error there
xq_unit4_0 q_tap4 q_4_1 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xq_unit4_1 q_4_1 q_4_2 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xq_unit4_2 q_4_2 q_4_3 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xq_unit4_3 q_4_3 q_tap2 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xq_bypass4 q_tap2 code2_n q_tap4 q_tap4 sky130_fd_pr__pfet_01v8 w=96 l=0.15 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ only 0.2 v of overdrive at ss_cold, so its on-resistance sets the step error there
xq_unit2_0 q_tap2 q_2_1 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xq_unit2_1 q_2_1 q_tap1 vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xq_bypass2 q_tap1 code1_n q_tap2 q_tap2 sky130_fd_pr__pfet_01v8 w=192 l=0.15 ad=55.68 as=55.68 pd=384.58 ps=384.58 $ only 0.2 v of overdrive at ss_cold, so its on-resistance sets the step error there
xq_unit1_0 q_tap1 q_extra vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
xq_bypass1 q_extra code0_n q_tap1 q_tap1 sky130_fd_pr__pfet_01v8 w=384 l=0.15 ad=111.36 as=111.36 pd=768.58 ps=768.58 $ only 0.2 v of overdrive at ss_cold, so its on-resistance sets the step error there
xq_unit_extra q_extra base vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ unit, 5.2 kohm
.ends
