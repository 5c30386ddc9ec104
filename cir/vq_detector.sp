.subckt vq_detector vdd vss nbias vsel on t0 t90 t180 t270 clk cmp_en cmp

* enable
xonp on_b on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xonn on_b on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter

* mixer bias
* The gate bias sits one replica vgs above the mixer level, so the switch overdrive tracks process
* and temperature. The string carries about 30 uA to recharge the coupling capacitors within 300 ns
* of power-up.
xbsw bias_top on_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, 0.1 v drop at 40 uA
xrtop bias_top lo_bias vss sky130_fd_pr__res_high_po w=0.35 l=19.1 $ 20 kohm
xbdio lo_bias lo_bias mix_bias vss sky130_fd_pr__nfet_01v8 w=15 l=0.6 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ switch replica at 7.5 times its width, sets the switch overdrive
xrbot mix_bias vss vss sky130_fd_pr__res_high_po w=0.35 l=12.1 $ 13 kohm, mixer level 0.38 v at tt
xclo lo_bias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf, holds the node against common-mode kicks
xcmb mix_bias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ as xclo

* gate ports
xcg0 t0 g0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pf
xcg90 t90 g90 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcg180 t180 g180 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcg270 t270 g270 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xrg0 g0 lo_bias vss sky130_fd_pr__res_high_po w=0.35 l=24.1 $ 25 kohm, 25 ns with the coupling capacitor
xrg90 g90 lo_bias vss sky130_fd_pr__res_high_po w=0.35 l=24.1
xrg180 g180 lo_bias vss sky130_fd_pr__res_high_po w=0.35 l=24.1
xrg270 g270 lo_bias vss sky130_fd_pr__res_high_po w=0.35 l=24.1

* source ports
xcs0 t0 s0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pf
xcs90 t90 s90 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcs180 t180 s180 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcs270 t270 s270 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xrs0 s0 mix_bias vss sky130_fd_pr__res_high_po w=0.35 l=24.1 $ 25 kohm
xrs90 s90 mix_bias vss sky130_fd_pr__res_high_po w=0.35 l=24.1
xrs180 s180 mix_bias vss sky130_fd_pr__res_high_po w=0.35 l=24.1
xrs270 s270 mix_bias vss sky130_fd_pr__res_high_po w=0.35 l=24.1

* mixer a, lo 0/180, rf 90/270
* Each switch's threshold mismatch against the lo slope moves the null, so the switches have four
* times the area of w=1 l=0.3 at the same aspect ratio.
xma1 s270 g0 mixa_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma2 s90 g180 mixa_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma3 s90 g0 mixa_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma4 s270 g180 mixa_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mixer b, lo 90/270, rf 0/180
xmb1 s180 g90 mixb_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2 s0 g270 mixb_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb3 s0 g90 mixb_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb4 s180 g270 mixb_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* low-pass
xrap mixa_p mid_p vss sky130_fd_pr__res_high_po w=0.35 l=58.5 $ 56 kohm, each mixer's load, 28 kohm with its twin
xrbp mixb_p mid_p vss sky130_fd_pr__res_high_po w=0.35 l=58.5
xran mixa_n mid_n vss sky130_fd_pr__res_high_po w=0.35 l=58.5
xrbn mixb_n mid_n vss sky130_fd_pr__res_high_po w=0.35 l=58.5
xc1p mid_p vss sky130_fd_pr__cap_mim_m3_1 w=8.06 l=8.06 $ 0.13 pf
xc1n mid_n vss sky130_fd_pr__cap_mim_m3_1 w=8.06 l=8.06
xr2p mid_p lp_p vss sky130_fd_pr__res_high_po w=0.69 l=45.95 $ 22 kohm, wide because its mismatch turns the comparator's common-mode kick into offset
xr2n mid_n lp_n vss sky130_fd_pr__res_high_po w=0.69 l=45.95
xc2p lp_p vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 0.1 pf
xc2n lp_n vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* comparator clock
xcgp1 clk_nand clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcgp2 clk_nand cmp_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcgn1 clk_nand clk clk_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcgn2 clk_mid cmp_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcip clkc clk_nand vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcin clkc clk_nand vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xsa vdd vss on clkc lp_p lp_n cmp vq_strongarm

.ends
