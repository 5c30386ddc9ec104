.subckt vq_selector vdd vss nbias vsel t0 t90 t180 t270 i_data q_data done cal_error en pd rf_out

* symbol inverters
xi_invert_n i_n i_data vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives two nor inputs
xi_invert_p i_n i_data vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two nor inputs
xq_invert_n q_n q_data vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a pass gate
xq_invert_p q_n q_data vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a pass gate

* mute
xquiet_pa quiet_mid cal_error vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xquiet_pb quiet pd quiet_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xquiet_na quiet cal_error vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xquiet_nb quiet pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xmute_pa mute done vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmute_pb mute en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmute_pc mute quiet vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xmute_na mute done mute_mid1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
xmute_nb mute_mid1 en mute_mid2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series
xmute_nc mute_mid2 quiet vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three in series

* first-level gate drive
xlow_pa low_mid i_data vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair for two pass gates
xlow_pb select_low mute low_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair for two pass gates
xlow_na select_low i_data vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xlow_nb select_low mute vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xhigh_pa high_mid i_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair for two pass gates
xhigh_pb select_high mute high_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair for two pass gates
xhigh_na select_high i_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xhigh_nb select_high mute vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* tap coupling
xcouple0 t0 in0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pf, 130 ohm against the 500 ohm tap
xcouple90 t90 in90 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pf, 130 ohm against the 500 ohm tap
xcouple180 t180 in180 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pf, 130 ohm against the 500 ohm tap
xcouple270 t270 in270 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pf, 130 ohm against the 500 ohm tap
xbias0 in0 vsel vss sky130_fd_pr__res_high_po w=0.35 l=19.2 $ 20 kohm, 10 ns with the coupling capacitor
xbias90 in90 vsel vss sky130_fd_pr__res_high_po w=0.35 l=19.2 $ 20 kohm, 10 ns with the coupling capacitor
xbias180 in180 vsel vss sky130_fd_pr__res_high_po w=0.35 l=19.2 $ 20 kohm, 10 ns with the coupling capacitor
xbias270 in270 vsel vss sky130_fd_pr__res_high_po w=0.35 l=19.2 $ 20 kohm, 10 ns with the coupling capacitor

* pass gates
* i picks a pair at the first level (t0 and t90, or t270 and t180) and q picks within it, so mute only has to open the first level.
xpass0 in0 select_low q_low vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 150 ohm on, small off capacitance
xpass90 in90 select_low q_high vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 150 ohm on, small off capacitance
xpass180 in180 select_high q_high vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 150 ohm on, small off capacitance
xpass270 in270 select_high q_low vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 150 ohm on, small off capacitance
xpass_low q_low q_n common vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches the first level
xpass_high q_high q_data common vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches the first level
xbias_low q_low vsel vss sky130_fd_pr__res_high_po w=0.35 l=19.2 $ 20 kohm, 10 ns with the coupling capacitor
xbias_high q_high vsel vss sky130_fd_pr__res_high_po w=0.35 l=19.2 $ 20 kohm, 10 ns with the coupling capacitor
xbias_common common vsel vss sky130_fd_pr__res_high_po w=0.35 l=19.2 $ 20 kohm, 10 ns with the coupling capacitor

* gate drive hold
* the off pass gates couple the idle taps into the path through their gate capacitance, so every pass-gate drive is held at ac ground here. without these the symbols moved by 0.7 degrees and 0.7 db.
xhold_q q_data vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pf ac ground for the gate
xhold_q_n q_n vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pf ac ground for the gate
xhold_low select_low vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pf ac ground for the gate
xhold_high select_high vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pf ac ground for the gate

* output follower
* the series resistor moves the output impedance into 40 to 65 ohm at every corner.
xcouple_gate common follower_gate sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pf, ten times the follower input
xbias_gate follower_gate vdd vss sky130_fd_pr__res_high_po w=0.35 l=19.2 $ 20 kohm, gate sits at vdd
xfollower vdd follower_gate follower vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=7 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 70 um, 1/gm near 40 ohm at 4 ma
xsink follower nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=80 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 ma
xseries1 follower drive vss sky130_fd_pr__res_high_po w=5.73 l=0.5 $ eight in parallel, 13 ohm
xseries2 follower drive vss sky130_fd_pr__res_high_po w=5.73 l=0.5 $ eight in parallel, 13 ohm
xseries3 follower drive vss sky130_fd_pr__res_high_po w=5.73 l=0.5 $ eight in parallel, 13 ohm
xseries4 follower drive vss sky130_fd_pr__res_high_po w=5.73 l=0.5 $ eight in parallel, 13 ohm
xseries5 follower drive vss sky130_fd_pr__res_high_po w=5.73 l=0.5 $ eight in parallel, 13 ohm
xseries6 follower drive vss sky130_fd_pr__res_high_po w=5.73 l=0.5 $ eight in parallel, 13 ohm
xseries7 follower drive vss sky130_fd_pr__res_high_po w=5.73 l=0.5 $ eight in parallel, 13 ohm
xseries8 follower drive vss sky130_fd_pr__res_high_po w=5.73 l=0.5 $ eight in parallel, 13 ohm
xcouple_out drive rf_out sky130_fd_pr__cap_mim_m3_1 w=63 l=63 $ 8 pf, 8 ohm at 2.44 ghz
.ends
