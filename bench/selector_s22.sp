vq_selector alone, output match at the carrier, each symbol
.include $ROOT/cir/vq_bias.sp
.include $ROOT/cir/vq_selector.sp

.param fc=2.44e9
.param idata=0 qdata=0

vsupply vdd 0 {vdd}
ibias vdd ibias 50u

* bias block on, as in transmission
rpd pd 0 1k
ren vdd en 1k
ractive vdd active 1k
xbias vdd 0 ibias pd en active on onb nbias vsel vq_bias

* taps: the pair loads of vq_polyphase, 343 ohm to vdd, quiet
xload0 vdd t0 0 sky130_fd_pr__res_high_po w=5.73 l=5.33
xload90 vdd t90 0 sky130_fd_pr__res_high_po w=5.73 l=5.33
xload180 vdd t180 0 sky130_fd_pr__res_high_po w=5.73 l=5.33
xload270 vdd t270 0 sky130_fd_pr__res_high_po w=5.73 l=5.33

* transmitting: done high, cal_error low
rdone vdd done 1k
rerror error 0 1k
vi i_source 0 {idata*vdd}
ri i_source i_data 1k
vq q_source 0 {qdata*vdd}
rq q_source q_data 1k

xdut vdd 0 nbias vsel t0 t90 t180 t270 i_data q_data done error en pd rf_out vq_selector

* 50 ohm port, unit incident voltage wave
vport port 0 dc 0 ac 1
rport port rf_out 50

.ac lin 1 {fc} {fc}

.include $ROOT/bench/lib/s22_symbols.sp
.end
