Converter at 160 MS/s with mid-code trims: 64-level staircase and overrange levels

.include "$ROOT/cells/core.spice"
.include "$ROOT/benches/stimuli/convert.inc"
.include "$ROOT/benches/stimuli/core.inc"
.include "$ROOT/benches/stimuli/controller.inc"
.include "$ROOT/benches/stimuli/fixed_trims.inc"

.control
set num_threads=1
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(done)
run
set wr_singlescale
set wr_vecnames
wrdata dout.txt v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5)
.endc
.end
