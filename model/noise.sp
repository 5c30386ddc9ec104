comparator and detector low-pass noise, estimated from .noise at the comparator's integration phase

.include ../cir/vq_strongarm.sp

.param vcm={0.2*vdd} vdiff=1m rhold=10k
.param points=20 fstart=1k fstop=100g reference=10meg
.csparam points={points} fstart={fstart} fstop={fstop} reference={reference}

vdd vdd 0 {vdd}
von on 0 {vdd}

* clocked comparator on the detector's low-pass
vclock clock_source 0 pulse(0 {vdd} 20n 0.2n 0.2n 19.8n 40n)
rclock clock_source clkc 300
vcm cm 0 {vcm}
vladder cm_p cm {vdiff} ac 1

xrap cm_p mid_p 0 sky130_fd_pr__res_high_po w=0.35 l=58.5
xrbp cm_p mid_p 0 sky130_fd_pr__res_high_po w=0.35 l=58.5
xran cm mid_n 0 sky130_fd_pr__res_high_po w=0.35 l=58.5
xrbn cm mid_n 0 sky130_fd_pr__res_high_po w=0.35 l=58.5
xc1p mid_p 0 sky130_fd_pr__cap_mim_m3_1 w=8.06 l=8.06
xc1n mid_n 0 sky130_fd_pr__cap_mim_m3_1 w=8.06 l=8.06
xr2p mid_p inp 0 sky130_fd_pr__res_high_po w=0.69 l=45.95
xr2n mid_n inn 0 sky130_fd_pr__res_high_po w=0.69 l=45.95
xc2p inp 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xc2n inn 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

xsa vdd 0 on clkc inp inn cmp vq_strongarm

* comparator held in its integration phase
* Most of a StrongARM's decision noise is its input pair's, integrated on the pair's drains
* before the latch engages. The clock is held high and noiseless bench loads keep the drains near
* their mid-integration level, so the tail and the pair carry their evaluation current while the
* latch stays balanced and off. The loads set the gain and drop out of the input-referred noise.
vhold_level hold_cm 0 {vcm}
vdrive hold_p hold_cm 0 ac 1
rhold_clock vdd hold_clk 300
xhold vdd 0 on hold_clk hold_p hold_cm hold_cmp vq_strongarm
rhold_p xhold.drain_p 0 {rhold} noisy=0
rhold_n xhold.drain_n 0 {rhold} noisy=0

* poly resistor thermal noise check
icheck 0 rcheck 1u ac 1
xrcheck rcheck 0 0 sky130_fd_pr__res_high_po w=0.35 l=58.5

* KLU breaks .noise
.option sparse

.control
set wr_vecnames
set wr_singlescale

* one decision from reset
tran 5p 40n 0 5p
let half = v(vdd)[0] / 2
let quarter = v(vdd)[0] / 4
let latch_level = (v(xsa.dec_n) + v(xsa.dec_p)) / 2
let input_level = (v(inp) + v(inn)) / 2
meas tran t_edge when v(clkc)=$&half rise=1
meas tran t_end when latch_level=$&quarter rise=1 td=$&t_edge
meas tran integration_input_v avg input_level from=$&t_edge to=$&t_end
let integration_time = t_end - t_edge
let integration_ns = integration_time * 1e9
echo "integration_time_ns = $&integration_ns"
setplot new
let integration_time = tran1.integration_time
let integration_input = tran1.integration_input_v
wrdata noise_integration.dat integration_time integration_input

* operating point of the held comparator, inputs at their integration level
alter vhold_level dc = $&integration_input
op
let pair_ua = @m.xhold.xinp.msky130_fd_pr__pfet_01v8[id] * 1e6
let pair_gm_ms = @m.xhold.xinp.msky130_fd_pr__pfet_01v8[gm] * 1e3
let drain_v = v(xhold.drain_p)
let latch_split_mv = (v(xhold.dec_p) - v(xhold.dec_n)) * 1000
echo "hold_pair_current_ua = $&pair_ua"
echo "hold_pair_gm_ms = $&pair_gm_ms"
echo "hold_drain_v = $&drain_v"
echo "hold_latch_split_mv = $&latch_split_mv"

* resistor value for the thermal noise check
let check_ohm = v(rcheck) / 1u

* comparator input-referred noise
noise v(xhold.drain_p, xhold.drain_n) vdrive dec $&points $&fstart $&fstop 1
setplot noise1
wrdata noise_comparator.dat all
let at_reference = floor(points * log10(reference / fstart) + 0.5)
let density_nv = inoise_spectrum[at_reference] * 1e9
echo "comparator_density_nv = $&density_nv"

* low-pass noise at the comparator input
* The comparator loads the ladder as in reset, because the decision takes what the ladder holds
* at the clock edge.
noise v(inp, inn) vladder dec $&points $&fstart $&fstop 1
setplot noise3
wrdata noise_lowpass.dat all
let lowpass_nv = onoise_spectrum[0] * 1e9
echo "lowpass_density_nv = $&lowpass_nv"

* one res_high_po against 4kTR at low frequency
noise v(rcheck) icheck dec 10 1k 1meg 1
setplot noise5
wrdata noise_resistor.dat all
let ratio = onoise_spectrum[0]^2 / (4 * boltz * ($temp - kelvin) * op1.check_ohm)
let check_kohm = op1.check_ohm / 1000
echo "resistor_kohm = $&check_kohm"
echo "resistor_noise_ratio = $&ratio"
.endc

.end
