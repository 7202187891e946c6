Converter calibrating after a supply ramp, with RST_N released at the published wait

.include "$ROOT/cells/core.spice"
.include "$ROOT/benches/stimuli/powerup.inc"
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

* trim bits at the end of the run, bit 0 of crossing 0 first
let last = length(time) - 1
let tb0 = v(core_trim0)[last]
let tb1 = v(core_trim1)[last]
let tb2 = v(core_trim2)[last]
let tb3 = v(core_trim3)[last]
let tb4 = v(core_trim4)[last]
let tb5 = v(core_trim5)[last]
let tb6 = v(core_trim6)[last]
let tb7 = v(core_trim7)[last]
let tb8 = v(core_trim8)[last]
let tb9 = v(core_trim9)[last]
let tb10 = v(core_trim10)[last]
let tb11 = v(core_trim11)[last]
let tb12 = v(core_trim12)[last]
let tb13 = v(core_trim13)[last]
let tb14 = v(core_trim14)[last]
let tb15 = v(core_trim15)[last]
let tb16 = v(core_trim16)[last]
let tb17 = v(core_trim17)[last]
let tb18 = v(core_trim18)[last]
let tb19 = v(core_trim19)[last]
let tb20 = v(core_trim20)[last]
let tb21 = v(core_trim21)[last]
let tb22 = v(core_trim22)[last]
let tb23 = v(core_trim23)[last]
let tb24 = v(core_trim24)[last]
let tb25 = v(core_trim25)[last]
let tb26 = v(core_trim26)[last]
let tb27 = v(core_trim27)[last]
let tb28 = v(core_trim28)[last]
let tb29 = v(core_trim29)[last]
let tb30 = v(core_trim30)[last]
let tb31 = v(core_trim31)[last]
let tb32 = v(core_trim32)[last]
let tb33 = v(core_trim33)[last]
let tb34 = v(core_trim34)[last]
let tb35 = v(core_trim35)[last]
let tb36 = v(core_trim36)[last]
let tb37 = v(core_trim37)[last]
let tb38 = v(core_trim38)[last]
let tb39 = v(core_trim39)[last]
let tb40 = v(core_trim40)[last]
let tb41 = v(core_trim41)[last]
let tb42 = v(core_trim42)[last]
let tb43 = v(core_trim43)[last]
let tb44 = v(core_trim44)[last]
let tb45 = v(core_trim45)[last]
let tb46 = v(core_trim46)[last]
let tb47 = v(core_trim47)[last]
let tb48 = v(core_trim48)[last]
let tb49 = v(core_trim49)[last]
let tb50 = v(core_trim50)[last]
let tb51 = v(core_trim51)[last]
let tb52 = v(core_trim52)[last]
let tb53 = v(core_trim53)[last]
let tb54 = v(core_trim54)[last]
let tb55 = v(core_trim55)[last]
let tb56 = v(core_trim56)[last]
let tb57 = v(core_trim57)[last]
let tb58 = v(core_trim58)[last]
let tb59 = v(core_trim59)[last]
let tb60 = v(core_trim60)[last]
let tb61 = v(core_trim61)[last]
let tb62 = v(core_trim62)[last]
let tb63 = v(core_trim63)[last]
echo "trim bits 0: $&tb0 $&tb1 $&tb2 $&tb3 $&tb4 $&tb5 $&tb6 $&tb7 $&tb8 $&tb9 $&tb10 $&tb11 $&tb12 $&tb13 $&tb14 $&tb15"
echo "trim bits 1: $&tb16 $&tb17 $&tb18 $&tb19 $&tb20 $&tb21 $&tb22 $&tb23 $&tb24 $&tb25 $&tb26 $&tb27 $&tb28 $&tb29 $&tb30 $&tb31"
echo "trim bits 2: $&tb32 $&tb33 $&tb34 $&tb35 $&tb36 $&tb37 $&tb38 $&tb39 $&tb40 $&tb41 $&tb42 $&tb43 $&tb44 $&tb45 $&tb46 $&tb47"
echo "trim bits 3: $&tb48 $&tb49 $&tb50 $&tb51 $&tb52 $&tb53 $&tb54 $&tb55 $&tb56 $&tb57 $&tb58 $&tb59 $&tb60 $&tb61 $&tb62 $&tb63"

* comparator trim bits at the end of the run, sixteen a line, bit 0 of comparator 0 first
foreach line 0 1 2 3
  set bits = ""
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let i = 16 * $line + $k
    set is = "$&i"
    let x = v(core_ctrim$is)[last]
    set bits = "$bits $&x"
  end
  echo "comparator trim bits $line:$bits"
end
.endc
.end
