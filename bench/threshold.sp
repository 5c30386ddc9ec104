vq_core detector gain, null and in-loop comparator threshold, balun to comparator output
.include ../cir/vq_bias.sp
.include ../cir/vq_balun.sp
.include ../cir/vq_polyphase.sp
.include ../cir/vq_selector.sp
.include ../cir/vq_strongarm.sp
.include ../cir/vq_dac.sp
.include $ROOT/cir/vq_detector.sp
.include $ROOT/cir/vq_core.sp
.include $ROOT/bench/lib/vq_logic_drive.sp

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

* codes 12 and 20 bracket mid-scale
.control
run
meas tran out12_p avg v(xcore.xdet.lp_p) from=150n to=160n
meas tran out12_n avg v(xcore.xdet.lp_n) from=150n to=160n
let out12 = out12_p - out12_n
* a vector stays in its own plot after reset, so the first output is kept in a variable
set output12 = "$&out12"
wrdata detector12.dat v(xcore.t0) v(xcore.t90) v(xcore.t180) v(xcore.t270) v(fc_ghz) v(xcore.xdet.lp_p) v(xcore.xdet.lp_n)
alterparam b4 = 1
alterparam b3 = 0
alterparam b2 = 1
reset
run
meas tran out20_p avg v(xcore.xdet.lp_p) from=150n to=160n
meas tran out20_n avg v(xcore.xdet.lp_n) from=150n to=160n
let out20 = out20_p - out20_n
wrdata detector20.dat v(xcore.t0) v(xcore.t90) v(xcore.t180) v(xcore.t270) v(fc_ghz) v(xcore.xdet.lp_p) v(xcore.xdet.lp_n)

* threshold at code 16, clocked, the probe cancelling the expected output and ramping 12 mV
* across it in 12 decisions (about 3.6 percent of the probe reaches the low-pass)
let probe_centre = -0.5 * ($output12 + out20) / 0.03
let probe_first = probe_centre - 0.2
let probe_last = probe_centre + 0.2
alterparam b2 = 0
alterparam clocked = 1
alterparam rprobe = 1e6
alterparam probe_start = $&probe_first
alterparam probe_stop = $&probe_last
alterparam tstop = 600n
reset
run
wrdata threshold.dat v(clk) v(cmp) v(xcore.xdet.lp_p) v(xcore.xdet.lp_n)
.endc
.end
