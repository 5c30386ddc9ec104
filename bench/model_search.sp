vq_core search on transistors from the settled operating point, the bench stepping the code as the logic does
.include $ROOT/cir/vq_bias.sp
.include $ROOT/cir/vq_balun.sp
.include $ROOT/cir/vq_polyphase.sp
.include $ROOT/cir/vq_selector.sp
.include $ROOT/cir/vq_strongarm.sp
.include $ROOT/cir/vq_dac.sp
.include $ROOT/cir/vq_detector.sp
.include $ROOT/cir/vq_core.sp
.include $ROOT/bench/lib/vq_logic_drive.sp

.include $ROOT/bench/lib/detector_circuit.sp

* code 10000, comparator clocked, cmp_en raised with the search's first edge
* The search starts at the clock edge of 100 ns and takes each decision from cmp just before
* every third edge, as vq_cal does (trial bit, two cycles of settling, decision), so the first
* comparator input has settled for 180 ns from the operating point, as in the detector bench.
.param b4=1 b3=0 b2=0 b1=0 b0=0 clocked=1 tstop=720n

.save v(code4) v(code3) v(code2) v(code1) v(code0) v(vdd) v(cmp_en)

.control
alter vcmp_en dc = 0
stop when time = 100n
run
let vhigh = v(vdd)[0]
alter vcmp_en dc = $&vhigh

* trial bit set after the last decision, cleared when cmp is low at the next one
let decision = 219.8e-9
foreach source vb4 vb3 vb2 vb1 vb0
  alter $source dc = $&vhigh
  stop when time = $&decision
  resume
  let last = length(v(cmp)) - 1
  if v(cmp)[last] lt vhigh / 2
    alter $source dc = 0
  end
  let decision = decision + 120e-9
end

alter vcmp_en dc = 0
resume
wrdata model_search.dat v(xcore.t0) v(xcore.t90) v(xcore.t180) v(xcore.t270) v(fc_ghz) v(xcore.xdet.lp_p) v(xcore.xdet.lp_n) v(clk) v(cmp) v(vdd) v(code4) v(code3) v(code2) v(code1) v(code0)
rusage totcputime
.endc
.end
