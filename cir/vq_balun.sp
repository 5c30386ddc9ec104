.subckt vq_balun vdd vss rf_in nbias on bp bn vcm
* input coupling
xcin rf_in in sky130_fd_pr__cap_mim_m3_1 w=60 l=60 ; 7.2 pF, 9 ohm at 2.44 GHz in series with the match

* common gate
xcg cg_d cg_g in vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; gm plus gmb near 18 mS at 1.5 mA for the 50 ohm match
xcg_tail in nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=30 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1.5 mA
xrcg vdd cg_d vss sky130_fd_pr__res_high_po w=5.73 l=3.2 ; 242 ohm, gain near 4
xcgx cg_d vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; 72 fF, delays this branch to match the common source
* the gate sits at the drain's own dc level, so the device keeps a vgs of drain-source headroom and no divider is needed
xrgt cg_d cg_g vss sky130_fd_pr__res_high_po w=0.35 l=50 ; 47 kohm, no dc current
xcgg cg_g vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF, ac ground for the gate

* common source
* l=0.25 keeps the current within 10 percent of the l=0.5 mirror ratio over the corners, where l=0.15 varies twofold
xrcf nbias cs_bias vss sky130_fd_pr__res_high_po w=0.35 l=10 ; keeps the carrier off nbias
xccf cs_bias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrcb cs_bias cs_g vss sky130_fd_pr__res_high_po w=0.35 l=10
xccs in cs_g sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF against about 0.15 pF of gate
xcs cs_d cs_g vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.25 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; about 1.6 mA
xrcs vdd cs_d vss sky130_fd_pr__res_high_po w=5.73 l=3.6 ; 265 ohm, gain matched to the common gate

* followers
xfp vdd cg_d fol_p vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58 ; wide for a low vgs, leaves swing above the tail
xfp_tail fol_p nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=30 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1.5 mA
xfn vdd cs_d fol_n vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58 ; same as xfp
xfn_tail fol_n nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=30 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1.5 mA

* output coupling
* the polyphase runs at vcm, below the follower level, so the trim string fits under vdd at 1.62 V
xcop fol_p bp sky130_fd_pr__cap_mim_m3_1 w=40 l=40 ; 3.2 pF, 20 ohm at 2.44 GHz
xcon fol_n bn sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xrbp vcm bp vss sky130_fd_pr__res_high_po w=0.35 l=4.3 ; 5 kohm, 16 ns with the coupling cap
xrbn vcm bn vss sky130_fd_pr__res_high_po w=0.35 l=4.3

* vcm
xrvp fol_p vcm vss sky130_fd_pr__res_high_po w=0.69 l=1.61 ; 1.26 kohm each, about 0.11 V below the follower average
xrvn fol_n vcm vss sky130_fd_pr__res_high_po w=0.69 l=1.61
xvm vcm nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 200 uA, of which 20 uA come from the dac
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF
.ends
