trim reference start-up from en
.include ../cir/vq_bias.sp
.include ../cir/vq_dac.sp

vsupply vdd 0 {vdd}

* 50 ua bias through a pmos mirror, so the pin floats up when the switch opens
isink bias_diode 0 50u
xbias_diode bias_diode bias_diode vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xbias_feed ibias bias_diode vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* logic inputs from buffer-like drivers
ven en_drive 0 pulse(0 {vdd} 100n 0.2n 0.2n 2u 4u)
ren en_drive en 500
vpd pd_drive 0 0
rpd pd_drive pd 500
vactive active_drive 0 0
ractive active_drive active 500
vcode4 code4_drive 0 {vdd}
rcode4 code4_drive code4 500
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* vcm from a divider standing in for the balun replica follower
rcm_top vdd vcm 26k
rcm_bottom vcm 0 10k
ccm vcm 0 2p

xbias vdd 0 ibias pd en active on onb nbias vsel vq_bias
xdac vdd 0 on onb vcm code4 code3 code2 code1 code0 vtrim_i vtrim_q vq_dac

* trim shunt gates, two per output
xshunt_i0 vcm vtrim_i vcm 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshunt_i1 vcm vtrim_i vcm 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshunt_q0 vcm vtrim_q vcm 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshunt_q1 vcm vtrim_q vcm 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* selector bias load
rvsel vsel 0 1g

.control
save v(en) v(vdd) v(xdac.degeneration) v(vtrim_i) v(vtrim_q) v(nbias) v(vsel) v(on)
tran 0.1n 1.2u
meas tran supply find v(vdd) at=10n
let half = supply/2
meas tran t_en when v(en)=$&half rise=1
meas tran ref_final find v(xdac.degeneration) at=1.15u
let band_high = ref_final*1.01
let band_low = ref_final*0.99
meas tran ref_peak max v(xdac.degeneration) from=100n to=1.2u
meas tran t_low when v(xdac.degeneration)=$&band_low cross=last
let t_last = t_low
if ref_peak > band_high
  meas tran t_high when v(xdac.degeneration)=$&band_high cross=last
  if t_high > t_last
    let t_last = t_high
  end
end
let settle = (t_last - t_en)*1e9
echo "settle_ns = $&settle"
meas tran vtrim_i_final find v(vtrim_i) at=1.15u
meas tran vtrim_q_final find v(vtrim_q) at=1.15u
meas tran vsel_final find v(vsel) at=1.15u

.endc
.end
