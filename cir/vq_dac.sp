.subckt vq_dac vdd vss on onb vcm code4 code3 code2 code1 code0 vtrim_i vtrim_q replica_width=3.8

* constant-gm reference
xref_load0 ref_drain pgate vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1.8 ad=4.06 as=4.06 pd=28.58 ps=28.58
xref_load1 ref_drain pgate vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1.8 ad=4.06 as=4.06 pd=28.58 ps=28.58
xref_load2 ref_drain pgate vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1.8 ad=4.06 as=4.06 pd=28.58 ps=28.58
xref_load3 ref_drain pgate vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1.8 ad=4.06 as=4.06 pd=28.58 ps=28.58
xref_diode0 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1.8 ad=4.06 as=4.06 pd=28.58 ps=28.58
xref_diode1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1.8 ad=4.06 as=4.06 pd=28.58 ps=28.58
xref_diode2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1.8 ad=4.06 as=4.06 pd=28.58 ps=28.58
xref_diode3 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1.8 ad=4.06 as=4.06 pd=28.58 ps=28.58
xpair_diode0 ref_drain ref_drain vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpair_diode1 ref_drain ref_drain vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpair_wide0 pgate ref_drain degeneration vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpair_wide1 pgate ref_drain degeneration vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpair_wide2 pgate ref_drain degeneration vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpair_wide3 pgate ref_drain degeneration vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpair_wide4 pgate ref_drain degeneration vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpair_wide5 pgate ref_drain degeneration vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpair_wide6 pgate ref_drain degeneration vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpair_wide7 pgate ref_drain degeneration vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdeg0 degeneration deg1 vss sky130_fd_pr__res_high_po w=1 l=4
xdeg1 deg1 deg2 vss sky130_fd_pr__res_high_po w=1 l=4
xdeg2 deg2 deg3 vss sky130_fd_pr__res_high_po w=1 l=4
xdeg3 deg3 vss vss sky130_fd_pr__res_high_po w=1 l=4

* enable and start-up
xoff pgate on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpullup sense onb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense sense ref_drain vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclear sense onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart pgate sense ref_drain vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* string feed
xfeed0 tap32 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1.8 ad=4.06 as=4.06 pd=28.58 ps=28.58
xfeed1 tap32 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1.8 ad=4.06 as=4.06 pd=28.58 ps=28.58
xfeed2 tap32 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1.8 ad=4.06 as=4.06 pd=28.58 ps=28.58
xfeed3 tap32 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=1.8 ad=4.06 as=4.06 pd=28.58 ps=28.58

* string
xstring0 tap1 tap0 vss sky130_fd_pr__res_high_po w=1 l=4
xstring1 tap2 tap1 vss sky130_fd_pr__res_high_po w=1 l=4
xstring2 tap3 tap2 vss sky130_fd_pr__res_high_po w=1 l=4
xstring3 tap4 tap3 vss sky130_fd_pr__res_high_po w=1 l=4
xstring4 tap5 tap4 vss sky130_fd_pr__res_high_po w=1 l=4
xstring5 tap6 tap5 vss sky130_fd_pr__res_high_po w=1 l=4
xstring6 tap7 tap6 vss sky130_fd_pr__res_high_po w=1 l=4
xstring7 tap8 tap7 vss sky130_fd_pr__res_high_po w=1 l=4
xstring8 tap9 tap8 vss sky130_fd_pr__res_high_po w=1 l=4
xstring9 tap10 tap9 vss sky130_fd_pr__res_high_po w=1 l=4
xstring10 tap11 tap10 vss sky130_fd_pr__res_high_po w=1 l=4
xstring11 tap12 tap11 vss sky130_fd_pr__res_high_po w=1 l=4
xstring12 tap13 tap12 vss sky130_fd_pr__res_high_po w=1 l=4
xstring13 tap14 tap13 vss sky130_fd_pr__res_high_po w=1 l=4
xstring14 tap15 tap14 vss sky130_fd_pr__res_high_po w=1 l=4
xstring15 tap16 tap15 vss sky130_fd_pr__res_high_po w=1 l=4
xstring16 tap17 tap16 vss sky130_fd_pr__res_high_po w=1 l=4
xstring17 tap18 tap17 vss sky130_fd_pr__res_high_po w=1 l=4
xstring18 tap19 tap18 vss sky130_fd_pr__res_high_po w=1 l=4
xstring19 tap20 tap19 vss sky130_fd_pr__res_high_po w=1 l=4
xstring20 tap21 tap20 vss sky130_fd_pr__res_high_po w=1 l=4
xstring21 tap22 tap21 vss sky130_fd_pr__res_high_po w=1 l=4
xstring22 tap23 tap22 vss sky130_fd_pr__res_high_po w=1 l=4
xstring23 tap24 tap23 vss sky130_fd_pr__res_high_po w=1 l=4
xstring24 tap25 tap24 vss sky130_fd_pr__res_high_po w=1 l=4
xstring25 tap26 tap25 vss sky130_fd_pr__res_high_po w=1 l=4
xstring26 tap27 tap26 vss sky130_fd_pr__res_high_po w=1 l=4
xstring27 tap28 tap27 vss sky130_fd_pr__res_high_po w=1 l=4
xstring28 tap29 tap28 vss sky130_fd_pr__res_high_po w=1 l=4
xstring29 tap30 tap29 vss sky130_fd_pr__res_high_po w=1 l=4
xstring30 tap31 tap30 vss sky130_fd_pr__res_high_po w=1 l=4
xstring31 tap32 tap31 vss sky130_fd_pr__res_high_po w=1 l=4
xreplica tap0 tap0 vcm vss sky130_fd_pr__nfet_01v8 w={replica_width} l=0.5 ad={replica_width*0.29} as={replica_width*0.29} pd={2*(replica_width+0.29)} ps={2*(replica_width+0.29)}

* code complement
xinvert4_n code4_n code4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvert4_p code4_n code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xinvert3_n code3_n code3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvert3_p code3_n code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xinvert2_n code2_n code2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvert2_p code2_n code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xinvert1_n code1_n code1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvert1_p code1_n code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xinvert0_n code0_n code0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvert0_p code0_n code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* tap k to the i shunts
xi0_0 tap0 code0 i1_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0_1 tap1 code0_n i1_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0_2 tap2 code0 i1_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0_3 tap3 code0_n i1_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0_4 tap4 code0 i1_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0_5 tap5 code0_n i1_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0_6 tap6 code0 i1_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0_7 tap7 code0_n i1_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0_8 tap8 code0 i1_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0_9 tap9 code0_n i1_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0_10 tap10 code0 i1_5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0_11 tap11 code0_n i1_5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0_12 tap12 code0 i1_6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0_13 tap13 code0_n i1_6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0_14 tap14 code0 i1_7 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0_15 tap15 code0_n i1_7 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0_16 tap16 code0 i1_8 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0_17 tap17 code0_n i1_8 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0_18 tap18 code0 i1_9 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0_19 tap19 code0_n i1_9 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0_20 tap20 code0 i1_10 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0_21 tap21 code0_n i1_10 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0_22 tap22 code0 i1_11 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0_23 tap23 code0_n i1_11 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0_24 tap24 code0 i1_12 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0_25 tap25 code0_n i1_12 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0_26 tap26 code0 i1_13 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0_27 tap27 code0_n i1_13 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0_28 tap28 code0 i1_14 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0_29 tap29 code0_n i1_14 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0_30 tap30 code0 i1_15 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0_31 tap31 code0_n i1_15 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1_0 i1_0 code1 i2_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1_1 i1_1 code1_n i2_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1_2 i1_2 code1 i2_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1_3 i1_3 code1_n i2_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1_4 i1_4 code1 i2_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1_5 i1_5 code1_n i2_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1_6 i1_6 code1 i2_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1_7 i1_7 code1_n i2_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1_8 i1_8 code1 i2_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1_9 i1_9 code1_n i2_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1_10 i1_10 code1 i2_5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1_11 i1_11 code1_n i2_5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1_12 i1_12 code1 i2_6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1_13 i1_13 code1_n i2_6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1_14 i1_14 code1 i2_7 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1_15 i1_15 code1_n i2_7 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2_0 i2_0 code2 i3_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2_1 i2_1 code2_n i3_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2_2 i2_2 code2 i3_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2_3 i2_3 code2_n i3_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2_4 i2_4 code2 i3_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2_5 i2_5 code2_n i3_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2_6 i2_6 code2 i3_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2_7 i2_7 code2_n i3_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3_0 i3_0 code3 i4_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3_1 i3_1 code3_n i4_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3_2 i3_2 code3 i4_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3_3 i3_3 code3_n i4_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi4_0 i4_0 code4 vtrim_i vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi4_1 i4_1 code4_n vtrim_i vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tap 32-k to the q shunts
xq0_0 tap1 code0_n q1_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq0_1 tap2 code0 q1_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq0_2 tap3 code0_n q1_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq0_3 tap4 code0 q1_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq0_4 tap5 code0_n q1_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq0_5 tap6 code0 q1_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq0_6 tap7 code0_n q1_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq0_7 tap8 code0 q1_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq0_8 tap9 code0_n q1_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq0_9 tap10 code0 q1_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq0_10 tap11 code0_n q1_5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq0_11 tap12 code0 q1_5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq0_12 tap13 code0_n q1_6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq0_13 tap14 code0 q1_6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq0_14 tap15 code0_n q1_7 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq0_15 tap16 code0 q1_7 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq0_16 tap17 code0_n q1_8 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq0_17 tap18 code0 q1_8 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq0_18 tap19 code0_n q1_9 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq0_19 tap20 code0 q1_9 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq0_20 tap21 code0_n q1_10 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq0_21 tap22 code0 q1_10 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq0_22 tap23 code0_n q1_11 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq0_23 tap24 code0 q1_11 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq0_24 tap25 code0_n q1_12 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq0_25 tap26 code0 q1_12 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq0_26 tap27 code0_n q1_13 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq0_27 tap28 code0 q1_13 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq0_28 tap29 code0_n q1_14 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq0_29 tap30 code0 q1_14 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq0_30 tap31 code0_n q1_15 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq0_31 tap32 code0 q1_15 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1_0 q1_0 code1_n q2_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1_1 q1_1 code1 q2_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1_2 q1_2 code1_n q2_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1_3 q1_3 code1 q2_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1_4 q1_4 code1_n q2_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1_5 q1_5 code1 q2_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1_6 q1_6 code1_n q2_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1_7 q1_7 code1 q2_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1_8 q1_8 code1_n q2_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1_9 q1_9 code1 q2_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1_10 q1_10 code1_n q2_5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1_11 q1_11 code1 q2_5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1_12 q1_12 code1_n q2_6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1_13 q1_13 code1 q2_6 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1_14 q1_14 code1_n q2_7 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1_15 q1_15 code1 q2_7 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq2_0 q2_0 code2_n q3_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq2_1 q2_1 code2 q3_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq2_2 q2_2 code2_n q3_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq2_3 q2_3 code2 q3_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq2_4 q2_4 code2_n q3_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq2_5 q2_5 code2 q3_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq2_6 q2_6 code2_n q3_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq2_7 q2_7 code2 q3_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq3_0 q3_0 code3_n q4_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq3_1 q3_1 code3 q4_0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq3_2 q3_2 code3_n q4_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq3_3 q3_3 code3 q4_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq4_0 q4_0 code4_n vtrim_q vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq4_1 q4_1 code4 vtrim_q vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
