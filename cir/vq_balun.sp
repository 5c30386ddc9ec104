.subckt vq_balun vdd vss rf_in nbias on bp bn vcm vcm_length=9.1
* input coupling
xcin rf_in in sky130_fd_pr__cap_mim_m3_1 w=60 l=60 ; 7.2 pF, 9 ohm at 2.44 GHz in series with the match

* termination
* The matched input swings 178 mV, so a common gate that carried the whole input current cut off on
* every cycle. Half the current goes into this resistor, and the common gate needs only 10 mS, which
* it keeps at 2.2 mA without cutting off. The resistor also sets the common gate's source level.
xrt1 in vss vss sky130_fd_pr__res_high_po w=5.73 l=2.5 ; 214 ohm, two in parallel
xrt2 in vss vss sky130_fd_pr__res_high_po w=5.73 l=2.5

* gate bias: 100 uA into a 1/22 replica of the common gate over 22 times its source resistance
xmr pref nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 100 uA
xpd pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pmos mirror turns it round
xpm repl pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrep repl repl rep_s vss sky130_fd_pr__nfet_01v8 w=0.91 l=0.15 ad=0.264 as=0.264 pd=2.4 ps=2.4 ; common gate / 22
xrrep rep_s vss vss sky130_fd_pr__res_high_po w=0.69 l=4.0 ; 2.4 kohm, 22 times the termination
xcrep repl vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF

* common gate
xcg cg_d cg_g in vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 10 mS with body effect at 2.2 mA, 0.8 of its current swings
xrgt repl cg_g vss sky130_fd_pr__res_high_po w=0.35 l=20 ; 20 kohm, no dc current
xcgg cg_g vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF, ac ground for the gate
xrcg vdd cg_d vss sky130_fd_pr__res_high_po w=5.73 l=2.26 ; 200 ohm, 0.44 V at 2.2 mA leaves the drain above the gate's reach at 1.62 V
xcgx cg_d vss sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75 ; 15 fF, delays this branch to match the common source

* common source
* the same device on the same gate bias and source resistor carries the same current, so its gm
* tracks the common gate's over the corners; its source resistor is bypassed
xrcb repl cs_g vss sky130_fd_pr__res_high_po w=0.35 l=20 ; 20 kohm
xccs in cs_g sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF against about 0.05 pF of gate
xcs cs_d cs_g cs_s vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; as the common gate
xrs1 cs_s vss vss sky130_fd_pr__res_high_po w=5.73 l=2.5 ; as the termination
xrs2 cs_s vss vss sky130_fd_pr__res_high_po w=5.73 l=2.5
xcs1 cs_s vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; 15 pF in three, 4 ohm at 2.44 GHz; 5 pF left a corner-dependent phase
xcs2 cs_s vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcs3 cs_s vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrcs vdd cs_d vss sky130_fd_pr__res_high_po w=5.73 l=3.44 ; 268 ohm, 1.34 times the common gate's load, set under the carrier: the common gate also has gmb, and the bypass leaves a little degeneration

* followers
* lvt with each body tied to its source in an isolated p-well, so the follower loses no gain to the
* body effect and sits higher above its tail at 1.62 V. junctions are those of 16 fingers of 10 um.
xfp vdd cg_d fol_p fol_p sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 ad=23.2 as=26.1 pd=164.6 ps=185.2
xfp_tail fol_p tail_bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=44 ad=0.58 as=1.16 pd=4.29 ps=8.58 ; 2.2 mA, pairs of units share a drain, so the swing into the scaled polyphase stays under two thirds of it at ss_cold
xfn vdd cs_d fol_n fol_n sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 ad=23.2 as=26.1 pd=164.6 ps=185.2
xfn_tail fol_n tail_bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=44 ad=0.58 as=1.16 pd=4.29 ps=8.58

* p-well to deep n-well junctions
* not instanced: with the kit's sky130_fd_pr__model__parasitic__diode_pw2dn on each follower source
* (area=180 perim=54, about 60 fF) the power-down operating point fails at 105 C and 1.98 V

* tail gate filter
* the tails' drains reach triode at the trough and their gate capacitance puts the carrier on nbias,
* which every tail in the polyphase and selector shares. fed through this filter they leave 1.6 mV
* on nbias at ss_hot against 1.9 mV, and the 90/270 separation at rf_out falls from 1.8 to 0.2 degrees
xrtail nbias tail_bias vss sky130_fd_pr__res_high_po w=0.35 l=10 ; 10 kohm, no dc current
xctail tail_bias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF, 18 ns

* output coupling
* the polyphase runs at vcm, below the follower level, so the trim string fits under vdd at 1.62 V
xcop fol_p bp sky130_fd_pr__cap_mim_m3_1 w=40 l=40 ; 3.2 pF, 20 ohm at 2.44 GHz
xcon fol_n bn sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xrbp vcm bp vss sky130_fd_pr__res_high_po w=0.35 l=4.3 ; 5 kohm, 16 ns with the coupling cap
xrbn vcm bn vss sky130_fd_pr__res_high_po w=0.35 l=4.3

* vcm
* fixed by a resistor to ground rather than by the followers, so the trim string's top stays under vdd.
* it carries the string's current (about 25 uA at tt) and 50 uA from the mirror; at w=1 each um of
* vcm_length adds 325 ohm to 346 ohm of heads
xpv vcm pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 50 uA
xrvcm vcm vss vss sky130_fd_pr__res_high_po w=1 l={vcm_length} ; 3.3 kohm, about 0.25 V at tt
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF
.ends
