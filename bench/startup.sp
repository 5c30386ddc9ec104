trim reference start-up from en, and again after en low and after pd high
.include $ROOT/cir/vq_bias.sp
.include $ROOT/cir/vq_dac.sp
.include $ROOT/bench/lib/startup_circuit.sp

* first enable at 100 ns, en low from 1.3 to 1.5 us, then pd high from 2.6 to 2.8 us with en held
ven en_drive 0 pwl(0 0 100n 0 100.2n {vdd} 1.3u {vdd} 1.3002u 0 1.5u 0 1.5002u {vdd})
vpd pd_drive 0 pwl(0 0 2.6u 0 2.6002u {vdd} 2.8u {vdd} 2.8002u 0)
vcode4 code4_drive 0 {vdd}
vcode3 code3_drive 0 0

.control
save v(en) v(pd) v(vdd) v(xdac.degeneration)
tran 0.1n 3.9u
wrdata startup.dat v(en) v(pd) v(xdac.degeneration) v(vdd)
.endc
.end
