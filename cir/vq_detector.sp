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
xbdio lo_bias lo_bias mix_bias vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.3 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ switch replica at 7.5 times its width, sets the switch overdrive
xrbot mix_bias vss vss sky130_fd_pr__res_high_po w=0.35 l=12.1 $ 13 kohm, mixer level 0.38 v at tt
xclo lo_bias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf, holds the node against common-mode kicks
xcmb mix_bias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf, as xclo

* lo port
xcl0 t0 lo_p sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ 1.5 pf, with xrl0 a 10.7 ns high-pass matched to the rf port
xcl1 t180 lo_n sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ as xcl0
xrl0 lo_p lo_bias vss sky130_fd_pr__res_high_po w=0.35 l=6.2 $ 7.1 kohm, copies the rf port's resistive load so all four taps see the same load
xrl1 lo_n lo_bias vss sky130_fd_pr__res_high_po w=0.35 l=6.2 $ as xrl0

* rf port
xcr0 t90 rf_p sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ 1.5 pf, as xcl0
xcr1 t270 rf_n sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ as xcr0
xrr0 rf_p mix_bias vss sky130_fd_pr__res_high_po w=0.35 l=24.1 $ 25 kohm, in parallel with the mixer input gives 7 kohm
xrr1 rf_n mix_bias vss sky130_fd_pr__res_high_po w=0.35 l=24.1 $ as xrr0
* The series resistors lag the rf drive to cancel the lead that the mixer's output capacitance adds.
* They are sized for a null near +0.3 degrees at tt rather than zero, because the selector's pass-gate
* tree adds about -0.45 degrees of I/Q skew after the taps, which the muted search cannot see.
xrs0 rf_p sw_p vss sky130_fd_pr__res_high_po w=2.85 l=2.8 $ 440 ohm, null compensation
xrs1 rf_n sw_n vss sky130_fd_pr__res_high_po w=2.85 l=2.8 $ as xrs0

* mixer
xm1 sw_n lo_p mix_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four times the minimum area, each switch's threshold moves the null
xm2 sw_p lo_n mix_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm1
xm3 sw_p lo_p mix_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm1
xm4 sw_n lo_n mix_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xm1

* low-pass
xr1p mix_p mid_p vss sky130_fd_pr__res_high_po w=0.35 l=29 $ 30 kohm, also the mixer load
xr1n mix_n mid_n vss sky130_fd_pr__res_high_po w=0.35 l=29 $ as xr1p
xc1p mid_p vss sky130_fd_pr__cap_mim_m3_1 w=8.06 l=8.06 $ 0.13 pf, 4 ns pole
xc1n mid_n vss sky130_fd_pr__cap_mim_m3_1 w=8.06 l=8.06 $ as xc1p
xr2p mid_p lp_p vss sky130_fd_pr__res_high_po w=0.69 l=45.95 $ 22 kohm, wide because its mismatch turns the comparator's common-mode kick into offset
xr2n mid_n lp_n vss sky130_fd_pr__res_high_po w=0.69 l=45.95 $ as xr2p
xc2p lp_p vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 0.1 pf, with the comparator input a 4 ns pole
xc2n lp_n vss sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ as xc2p

* comparator clock
xcgp1 clk_nand clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand pull-up
xcgp2 clk_nand cmp_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nand pull-up
xcgn1 clk_nand clk clk_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the inverter width
xcgn2 clk_mid cmp_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair
xcip clkc clk_nand vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the comparator clock inverter
xcin clkc clk_nand vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of the pmos

xsa vdd vss on clkc lp_p lp_n cmp vq_strongarm

.ends
