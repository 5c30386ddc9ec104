.subckt vq_dac vdd vss on onb vcm code4 code3 code2 code1 code0 vtrim_i vtrim_q replica_width=2

* constant-gm reference
xmirror pmos_gate pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=32 mult=32 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 32 copies of the dac unit, so the unit ratio holds at every corner
xfeed nmos_gate pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=32 mult=32 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmirror
xdiode nmos_gate nmos_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ trim length, narrow for strong inversion at 4 ua
xwide pmos_gate nmos_gate degeneration vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ four times xdiode
xdegeneration degeneration vss vss sky130_fd_pr__res_high_po w=0.35 l=18.6 $ 19 kohm sets about 5 ua at tt

* enable and start-up
xoff pmos_gate on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the mirror off
* kick is charged by the rising edge of on and holds xstart on until the reference pulls it down through xrelease, so a stalled reference is always restarted and no current flows once it runs.
xkick on kick sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 ff, ten times the node's own capacitance
xstart pmos_gate kick vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pulls the mirror on, current limited by the length
xrelease kick nmos_gate vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slow release lets the loop pass its unstable point

* unit sources
* every unit reaches one output or the other, so the replica carries the same current at every code and V0 holds still.
xsource16 steer16 pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 units, mult gives the mismatch model the whole area
xsource8 steer8 pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 units
xsource4 steer4 pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 units
xsource2 steer2 pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 units
xsource1 steer1 pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, about 150 na at tt
xsource_fixed vtrim_q pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the extra unit gives 32 - code on q

* steering switches
xsteer16_i vtrim_i code4_n steer16 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full drive, a few mv across it
xsteer16_q vtrim_q code4 steer16 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the i switch
xsteer8_i vtrim_i code3_n steer8 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full drive, a few mv across it
xsteer8_q vtrim_q code3 steer8 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the i switch
xsteer4_i vtrim_i code2_n steer4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full drive, a few mv across it
xsteer4_q vtrim_q code2 steer4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the i switch
xsteer2_i vtrim_i code1_n steer2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full drive, a few mv across it
xsteer2_q vtrim_q code1 steer2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the i switch
xsteer1_i vtrim_i code0_n steer1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full drive, a few mv across it
xsteer1_q vtrim_q code0 steer1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the i switch

* output loads and replica
xload_i vtrim_i base vss sky130_fd_pr__res_high_po w=0.35 l=71 $ 67 kohm, about 11 mv a unit at tt
xload_q vtrim_q base vss sky130_fd_pr__res_high_po w=0.35 l=71 $ matches xload_i
xreplica base base vcm vss sky130_fd_pr__nfet_01v8 w={replica_width} l=0.5 ad={replica_width*0.29} as={replica_width*0.29} pd={2*(replica_width+0.29)} ps={2*(replica_width+0.29)} $ trim shunt copy, carries all 32 units whatever the code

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
.ends
