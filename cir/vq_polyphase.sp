.subckt vq_polyphase vdd vss bp bn nbias on vtrim_i vtrim_q t0 t90 t180 t270
* first stage
* the network is scaled down in impedance by 1.1 from the first drawing (w=2.85, 6.3 um squares)
* against its load. more scaling would take the balun followers' swing above two thirds of their bias
* at ss_cold, or their current above the power budget
xr1a bp mid_a vss sky130_fd_pr__res_high_po w=3.135 l=6.7 ; 805 ohm
xr1b bp mid_b vss sky130_fd_pr__res_high_po w=3.135 l=6.7
xr1c bn mid_c vss sky130_fd_pr__res_high_po w=3.135 l=6.7
xr1d bn mid_d vss sky130_fd_pr__res_high_po w=3.135 l=6.7
xc1a bp mid_b sky130_fd_pr__cap_mim_m3_1 w=6.62 l=6.62 ; 92 fF, set with the stage loads for zero skew at mid-scale
xc1b bp mid_c sky130_fd_pr__cap_mim_m3_1 w=6.62 l=6.62
xc1c bn mid_d sky130_fd_pr__cap_mim_m3_1 w=6.62 l=6.62
xc1d bn mid_a sky130_fd_pr__cap_mim_m3_1 w=6.62 l=6.62

* second stage
xr2a mid_a out_a vss sky130_fd_pr__res_high_po w=3.135 l=10.1 ; 1.16 kohm
xr2b mid_b out_b vss sky130_fd_pr__res_high_po w=3.135 l=10.1
xr2c mid_c out_c vss sky130_fd_pr__res_high_po w=3.135 l=10.1
xr2d mid_d out_d vss sky130_fd_pr__res_high_po w=3.135 l=10.1
xc2a mid_a out_b sky130_fd_pr__cap_mim_m3_1 w=5.78 l=5.78 ; 70 fF
xc2b mid_b out_c sky130_fd_pr__cap_mim_m3_1 w=5.78 l=5.78
xc2c mid_c out_d sky130_fd_pr__cap_mim_m3_1 w=5.78 l=5.78
xc2d mid_d out_a sky130_fd_pr__cap_mim_m3_1 w=5.78 l=5.78

* trim shunts
* narrower than R2 alone would ask for, because the neutralized, lighter load raised the trim per
* code: at w=4.18 the largest step reached 1.15 deg at ss_cold
xsa out_a vtrim_i mid_a vss sky130_fd_pr__nfet_01v8 w=3.45 l=0.5 ad=1.0 as=1.0 pd=7.48 ps=7.48 ; about 9 deg each way at the weakest corner
xsb out_b vtrim_q mid_b vss sky130_fd_pr__nfet_01v8 w=3.45 l=0.5 ad=1.0 as=1.0 pd=7.48 ps=7.48
xsc out_c vtrim_i mid_c vss sky130_fd_pr__nfet_01v8 w=3.45 l=0.5 ad=1.0 as=1.0 pd=7.48 ps=7.48
xsd out_d vtrim_q mid_d vss sky130_fd_pr__nfet_01v8 w=3.45 l=0.5 ad=1.0 as=1.0 pd=7.48 ps=7.48

* gate bias
xrgt vdd gate_bias vss sky130_fd_pr__res_high_po w=0.35 l=7 ; about 100 uA
xgrep gate_bias gate_bias rep_s vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 100 uA in 6 um, under half the amplifiers' current density since the tails went to 3 mA
xrgs rep_s foot vss sky130_fd_pr__res_high_po w=0.35 l=2.5 ; about 0.3 V across the tails
xgsw foot on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; opens the string in power-down, on sees a gate only
xcgb gate_bias vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* coupling
xcca out_a gate_a sky130_fd_pr__cap_mim_m3_1 w=14.69 l=14.69 ; 0.44 pF with 60 kohm, 26 ns
xccb out_b gate_b sky130_fd_pr__cap_mim_m3_1 w=14.69 l=14.69
xccc out_c gate_c sky130_fd_pr__cap_mim_m3_1 w=14.69 l=14.69
xccd out_d gate_d sky130_fd_pr__cap_mim_m3_1 w=14.69 l=14.69
xrba gate_bias gate_a vss sky130_fd_pr__res_high_po w=0.35 l=63.54 ; 60 kohm
xrbb gate_bias gate_b vss sky130_fd_pr__res_high_po w=0.35 l=63.54
xrbc gate_bias gate_c vss sky130_fd_pr__res_high_po w=0.35 l=63.54
xrbd gate_bias gate_d vss sky130_fd_pr__res_high_po w=0.35 l=63.54

* amplifier pairs
* each amplifier inverts, so the taps are named by their measured carrier phase
xma t0 gate_a tail_ac vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 1.5 mA, wider loads the polyphase more than it adds gain
xmc t180 gate_c tail_ac vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmb t90 gate_b tail_bd vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmd t270 gate_d tail_bd vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xta tail_ac nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=60 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 3 mA
xtb tail_bd nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=60 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 3 mA
xla vdd t0 vss sky130_fd_pr__res_high_po w=5.73 l=5.33 ; 343 ohm, the selected tap's load through the selector pulls a higher one down
xlb vdd t90 vss sky130_fd_pr__res_high_po w=5.73 l=5.33
xlc vdd t180 vss sky130_fd_pr__res_high_po w=5.73 l=5.33
xld vdd t270 vss sky130_fd_pr__res_high_po w=5.73 l=5.33

* neutralization
* each gate sees the opposite drain through its own cgd (about 11 fF at w=40 under bias, from ac at
* tt, ss_hot and ff_cold), so the pairs' miller capacitance cancels without a cascode's headroom
xna gate_a t180 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 ; 11 fF
xnc gate_c t0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xnb gate_b t270 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xnd gate_d t90 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
.ends
