* circuit of the detector and threshold decks
.param fc=2.44e9
.param b4=0 b3=1 b2=1 b1=0 b0=0
.param clocked=0 rprobe=1e12 probe_start=0 probe_stop=0 tstop=160n

vsupply vdd 0 {vdd}
vfc fc_ghz 0 {fc/1e9}
vcarrier carrier 0 sin(0 0.3557 {fc})
rsource carrier rf_in 50
ibias vdd ibias 50u

* calibrating, output muted
rpd pd 0 1k
ren vdd en 1k
ri i_data 0 1k
rq q_data 0 1k

* comparator clock as in the search, stopped low for the gain runs
vclock clock_source 0 pulse(0 {clocked*vdd} 20n 0.5n 0.5n 19.5n 40n)
rclock clock_source clk 100
vcmp_en cmp_en_in 0 {clocked*vdd}

vb4 code4_in 0 {b4*vdd}
vb3 code3_in 0 {b3*vdd}
vb2 code2_in 0 {b2*vdd}
vb1 code1_in 0 {b1*vdd}
vb0 code0_in 0 {b0*vdd}
xdrive vdd 0 vdd 0 0 cmp_en_in code4_in code3_in code2_in code1_in code0_in
+ active done cal_error cmp_en code4 code3 code2 code1 code0 vq_logic_drive
xcore vdd 0 rf_in rf_out ibias clk pd en i_data q_data
+ active done cal_error cmp_en code4 code3 code2 code1 code0 cmp vq_core

rload rf_out 0 50
xcmp_load cmp 0 0 vdd vdd cmp_buffered sky130_fd_sc_hd__buf_2

* threshold probe
* A differential ramp through 1 Mohm into the first low-pass node sweeps the comparator input
* across its threshold while the mixers and the kickback act as in the search. It is open
* (1e12 ohm) in the gain runs.
vprobe_p probe_p xcore.xdet.mix_bias pwl(0 {probe_start/2} 100n {probe_start/2} 580n {probe_stop/2})
vprobe_n probe_n xcore.xdet.mix_bias pwl(0 {-probe_start/2} 100n {-probe_start/2} 580n {-probe_stop/2})
rprobe_p probe_p xcore.xdet.mid_p {rprobe}
rprobe_n probe_n xcore.xdet.mid_n {rprobe}

.save v(xcore.t0) v(xcore.t90) v(xcore.t180) v(xcore.t270) v(fc_ghz)
.save v(xcore.xdet.lp_p) v(xcore.xdet.lp_n) v(clk) v(cmp)
.tran 20p {tstop} 0 {1/(25*fc)}
