.subckt vq_selector vdd vss nbias vsel t0 t90 t180 t270 i_data q_data done cal_error en pd rf_out

* symbol inverters
xi_invert_n i_n i_data vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives two nor inputs
xi_invert_p i_n i_data vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two nor inputs
xq_invert_n q_n q_data vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives two nor inputs
xq_invert_p q_n q_data vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two nor inputs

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

* 2-to-4 decoder
* each select is a nor3 of mute and the symbol bits, so mute opens every pass gate at once
xselect0_pa select0_mid1 i_data vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three in series into 0.5 pf, 4 ns
xselect0_pb select0_mid2 q_data select0_mid1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xselect0_pa
xselect0_pc select0 mute select0_mid2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xselect0_pa
xselect0_na select0 i_data vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the off gate low
xselect0_nb select0 q_data vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the off gate low
xselect0_nc select0 mute vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the off gate low
xselect90_pa select90_mid1 i_data vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xselect0_pa
xselect90_pb select90_mid2 q_n select90_mid1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xselect0_pa
xselect90_pc select90 mute select90_mid2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xselect0_pa
xselect90_na select90 i_data vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the off gate low
xselect90_nb select90 q_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the off gate low
xselect90_nc select90 mute vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the off gate low
xselect180_pa select180_mid1 i_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xselect0_pa
xselect180_pb select180_mid2 q_n select180_mid1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xselect0_pa
xselect180_pc select180 mute select180_mid2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xselect0_pa
xselect180_na select180 i_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the off gate low
xselect180_nb select180 q_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the off gate low
xselect180_nc select180 mute vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the off gate low
xselect270_pa select270_mid1 i_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xselect0_pa
xselect270_pb select270_mid2 q_data select270_mid1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xselect0_pa
xselect270_pc select270 mute select270_mid2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xselect0_pa
xselect270_na select270 i_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the off gate low
xselect270_nb select270 q_data vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the off gate low
xselect270_nc select270 mute vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the off gate low

* tap coupling
xcouple0 t0 in0 sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pf, a larger one loads the tap more than it adds at the follower
xcouple90 t90 in90 sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ as xcouple0
xcouple180 t180 in180 sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ as xcouple0
xcouple270 t270 in270 sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ as xcouple0
xbias0 in0 vsel vss sky130_fd_pr__res_high_po w=0.35 l=19.2 $ 20 kohm, 9 ns with the coupling capacitor
xbias90 in90 vsel vss sky130_fd_pr__res_high_po w=0.35 l=19.2 $ as xbias0
xbias180 in180 vsel vss sky130_fd_pr__res_high_po w=0.35 l=19.2 $ as xbias0
xbias270 in270 vsel vss sky130_fd_pr__res_high_po w=0.35 l=19.2 $ as xbias0

* pass gates
* four identical gates into one node, so each symbol sees the same path and the three idle taps cancel
xpass0 in0 select0 common vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt for less on-resistance at 0.4 v source, wider adds more common-node capacitance than it saves
xpass90 in90 select90 common vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xpass0
xpass180 in180 select180 common vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xpass0
xpass270 in270 select270 common vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as xpass0
xbias_common common vsel vss sky130_fd_pr__res_high_po w=0.35 l=19.2 $ 20 kohm, holds the node while muted

* gate drive hold
* the off pass gates couple the idle taps into their weakly held gates, so each select is held at ac ground here
xhold0 select0 vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pf
xhold90 select90 vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pf
xhold180 select180 vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pf
xhold270 select270 vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pf

* output follower
* the common node is the top plate of the follower's coupling capacitor, reached by four equal spokes
xcouple_gate common follower_gate sky130_fd_pr__cap_mim_m3_1 w=62 l=8.1 $ 1 pf along the pass-gate row, a larger bottom plate loads the gate more than the division gains
xbias_gate follower_gate vdd vss sky130_fd_pr__res_high_po w=0.35 l=19.2 $ 20 kohm, gate sits at vdd
* body tied to the source in an isolated p-well, so the gain into 50 ohm loses nothing to the body effect
xfollower vdd follower_gate follower follower sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=7 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 70 um, 1/gm 28 to 52 ohm over the corners at 4 ma
xsink follower nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=78 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 78 units, 4 ma with the higher drain of the body-tied follower
* the series resistor keeps the output's real part within 35 to 65 ohm from ff_cold to ss_hot
xseries1 follower drive vss sky130_fd_pr__res_high_po w=5.73 l=0.55 $ twelve in parallel, 8.7 ohm
xseries2 follower drive vss sky130_fd_pr__res_high_po w=5.73 l=0.55 $ as xseries1
xseries3 follower drive vss sky130_fd_pr__res_high_po w=5.73 l=0.55 $ as xseries1
xseries4 follower drive vss sky130_fd_pr__res_high_po w=5.73 l=0.55 $ as xseries1
xseries5 follower drive vss sky130_fd_pr__res_high_po w=5.73 l=0.55 $ as xseries1
xseries6 follower drive vss sky130_fd_pr__res_high_po w=5.73 l=0.55 $ as xseries1
xseries7 follower drive vss sky130_fd_pr__res_high_po w=5.73 l=0.55 $ as xseries1
xseries8 follower drive vss sky130_fd_pr__res_high_po w=5.73 l=0.55 $ as xseries1
xseries9 follower drive vss sky130_fd_pr__res_high_po w=5.73 l=0.55 $ as xseries1
xseries10 follower drive vss sky130_fd_pr__res_high_po w=5.73 l=0.55 $ as xseries1
xseries11 follower drive vss sky130_fd_pr__res_high_po w=5.73 l=0.55 $ as xseries1
xseries12 follower drive vss sky130_fd_pr__res_high_po w=5.73 l=0.55 $ as xseries1
xcouple_out drive rf_out sky130_fd_pr__cap_mim_m3_1 w=63 l=63 $ 8 pf, 8 ohm at 2.44 ghz
.ends
