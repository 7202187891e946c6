Converter calibrating from a settled start with the inputs at 0 V, then a fast and a slow 64-level staircase

.include "$ROOT/cells/core.spice"
.include "$ROOT/benches/stimuli/stair.inc"
.include "$ROOT/benches/stimuli/core.inc"
.include "$ROOT/benches/stimuli/controller.inc"
.include "$ROOT/benches/stimuli/calibrating.inc"

.control
set num_threads=1
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(done)
save v(core_trim0) v(core_trim1) v(core_trim2) v(core_trim3) v(core_trim4) v(core_trim5) v(core_trim6) v(core_trim7) v(core_trim8) v(core_trim9) v(core_trim10) v(core_trim11) v(core_trim12) v(core_trim13) v(core_trim14) v(core_trim15) v(core_trim16) v(core_trim17) v(core_trim18) v(core_trim19) v(core_trim20) v(core_trim21) v(core_trim22) v(core_trim23) v(core_trim24) v(core_trim25) v(core_trim26) v(core_trim27) v(core_trim28) v(core_trim29) v(core_trim30) v(core_trim31)
save v(core_trim32) v(core_trim33) v(core_trim34) v(core_trim35) v(core_trim36) v(core_trim37) v(core_trim38) v(core_trim39) v(core_trim40) v(core_trim41) v(core_trim42) v(core_trim43) v(core_trim44) v(core_trim45) v(core_trim46) v(core_trim47) v(core_trim48) v(core_trim49) v(core_trim50) v(core_trim51) v(core_trim52) v(core_trim53) v(core_trim54) v(core_trim55) v(core_trim56) v(core_trim57) v(core_trim58) v(core_trim59) v(core_trim60) v(core_trim61) v(core_trim62) v(core_trim63)
save v(core_ctrim0) v(core_ctrim1) v(core_ctrim2) v(core_ctrim3) v(core_ctrim4) v(core_ctrim5) v(core_ctrim6) v(core_ctrim7) v(core_ctrim8) v(core_ctrim9) v(core_ctrim10) v(core_ctrim11) v(core_ctrim12) v(core_ctrim13) v(core_ctrim14) v(core_ctrim15) v(core_ctrim16) v(core_ctrim17) v(core_ctrim18) v(core_ctrim19) v(core_ctrim20) v(core_ctrim21) v(core_ctrim22) v(core_ctrim23) v(core_ctrim24) v(core_ctrim25) v(core_ctrim26) v(core_ctrim27) v(core_ctrim28) v(core_ctrim29) v(core_ctrim30) v(core_ctrim31)
save v(core_ctrim32) v(core_ctrim33) v(core_ctrim34) v(core_ctrim35) v(core_ctrim36) v(core_ctrim37) v(core_ctrim38) v(core_ctrim39) v(core_ctrim40) v(core_ctrim41) v(core_ctrim42) v(core_ctrim43) v(core_ctrim44) v(core_ctrim45) v(core_ctrim46) v(core_ctrim47) v(core_ctrim48) v(core_ctrim49) v(core_ctrim50) v(core_ctrim51) v(core_ctrim52) v(core_ctrim53) v(core_ctrim54) v(core_ctrim55) v(core_ctrim56) v(core_ctrim57) v(core_ctrim58) v(core_ctrim59) v(core_ctrim60) v(core_ctrim61) v(core_ctrim62) v(core_ctrim63)
run
set wr_singlescale
set wr_vecnames
wrdata dout.txt v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(done)

* trim bits at the end of the run, sixteen a line, bit 0 of crossing or comparator 0 first
let last = length(time) - 1
foreach bus trim ctrim
  foreach line 0 1 2 3
    set bits = ""
    foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let i = 16 * $line + $k
      set is = "$&i"
      let x = v(core_$bus$is)[last]
      set bits = "$bits $&x"
    end
    echo "$bus bits $line:$bits"
  end
end
.endc
.end
