Converter at 160 MS/s, after SPEED falls and at 40 MS/s, mid-code trims: solver time a stretch

.include "$ROOT/cells/core.spice"
.include "$ROOT/benches/stimuli/cost.inc"
.include "$ROOT/benches/stimuli/core.inc"
.include "$ROOT/benches/stimuli/controller.inc"
.include "$ROOT/benches/stimuli/fixed_trims.inc"

.control
set num_threads=1
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5)

* the solver's own time and time points at each mark, read by the post
let t = t_fast_start
stop when time > $&t
run
echo "mark warmup"
rusage trantime tranpoints
foreach mark speed_low slow_start
  delete all
  let t = t_$mark
  stop when time > $&t
  resume
  echo "mark $mark"
  rusage trantime tranpoints
end
delete all
resume
echo "mark stop"
rusage trantime tranpoints

set wr_singlescale
set wr_vecnames
wrdata dout.txt v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5)
.endc
.end
