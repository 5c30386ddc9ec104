.subckt vq_bias vdd vss ibias pd en active on onb nbias vsel

* enable gating
xidle_pa mid_idle en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the nmos
xidle_pb idle active mid_idle vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the nmos
xidle_na idle en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xidle_nb idle active vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xon_pa mid_on pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the vsel divider and block enables
xon_pb on idle mid_on vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the vsel divider and block enables
xon_na on pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast turn-off
xon_nb on idle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast turn-off
xonb_p onb on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the dac kick capacitor
xonb_n onb on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the dac kick capacitor

* reference input
xswitch nbias onb ibias vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pmos, so the pin rises to pass 50 ua whatever the nmos threshold
xreference nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror unit, 50 ua
xclamp nbias onb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the mirror gates off

* selector bias
* vsel is divided from on rather than mirrored, which keeps the block inside its transistor budget and makes vsel zero in power-down.
xvsel_top on vsel vss sky130_fd_pr__res_high_po w=0.35 l=107 $ 13 ua from on
xvsel_bottom vsel vss vss sky130_fd_pr__res_high_po w=0.35 l=30 $ 0.4 v at 1.8 v
xvsel_hold vsel vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pf against the selector bias resistors
.ends
