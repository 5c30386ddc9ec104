trim reference and string restarts after en low and pd high of 2 ns to 5 us, code held at 24
.include $ROOT/cir/vq_bias.sp
.include $ROOT/cir/vq_dac.sp
.include $ROOT/bench/lib/startup_circuit.sp

* first enable at 100 ns, then each sleep followed by 1.1 us awake: en low for 2, 5, 10, 20, 50,
* 100, 200, 500, 1000 and 5000 ns, then pd high for the same lengths with en held
ven en_drive 0 pwl(0 0 100n 0 100.2n {vdd}
+ 1200n {vdd} 1200.2n 0 1202n 0 1202.2n {vdd}
+ 2302n {vdd} 2302.2n 0 2307n 0 2307.2n {vdd}
+ 3407n {vdd} 3407.2n 0 3417n 0 3417.2n {vdd}
+ 4517n {vdd} 4517.2n 0 4537n 0 4537.2n {vdd}
+ 5637n {vdd} 5637.2n 0 5687n 0 5687.2n {vdd}
+ 6787n {vdd} 6787.2n 0 6887n 0 6887.2n {vdd}
+ 7987n {vdd} 7987.2n 0 8187n 0 8187.2n {vdd}
+ 9287n {vdd} 9287.2n 0 9787n 0 9787.2n {vdd}
+ 10887n {vdd} 10887.2n 0 11887n 0 11887.2n {vdd}
+ 12987n {vdd} 12987.2n 0 17987n 0 17987.2n {vdd})
vpd pd_drive 0 pwl(0 0
+ 19087n 0 19087.2n {vdd} 19089n {vdd} 19089.2n 0
+ 20189n 0 20189.2n {vdd} 20194n {vdd} 20194.2n 0
+ 21294n 0 21294.2n {vdd} 21304n {vdd} 21304.2n 0
+ 22404n 0 22404.2n {vdd} 22424n {vdd} 22424.2n 0
+ 23524n 0 23524.2n {vdd} 23574n {vdd} 23574.2n 0
+ 24674n 0 24674.2n {vdd} 24774n {vdd} 24774.2n 0
+ 25874n 0 25874.2n {vdd} 26074n {vdd} 26074.2n 0
+ 27174n 0 27174.2n {vdd} 27674n {vdd} 27674.2n 0
+ 28774n 0 28774.2n {vdd} 29774n {vdd} 29774.2n 0
+ 30874n 0 30874.2n {vdd} 35874n {vdd} 35874.2n 0)

* code 24, so the string's differential shows whether the feed has started
vcode4 code4_drive 0 {vdd}
vcode3 code3_drive 0 {vdd}

.control
save v(en) v(pd) v(vdd) v(xdac.degeneration) v(vtrim_i) v(vtrim_q)
tran 0.1n 36.974u 0 2n
wrdata restart.dat v(en) v(pd) v(xdac.degeneration) v(vdd) v(vtrim_i) v(vtrim_q)
.endc
.end
