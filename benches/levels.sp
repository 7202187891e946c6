Front end levels and crossing errors in hold (mux, th, shift, ladder, bias)

Vdd VDD 0 {vdd}

* references and bias current from the bench
Vrefp vrefp_src 0 1.1
Rrefp vrefp_src vrefp 2
Vrefn vrefn_src 0 0.7
Rrefn vrefn_src vrefn 2
Iibias 0 ibias 10u
Ribias ibias 0 1meg

* converter input through 50 ohm
Vinp inp_src instep_p 0.9
Vstepp instep_p 0 pwl(0 0 1 0)
Rinp inp_src inp 50
Vinn inn_src instep_n 0.9
Vstepn instep_n 0 pwl(0 0 1 0)
Rinn inn_src inn 50

* static controls, logic high follows VDD
Bspeed speed_src 0 V = v(VDD)
Rspeed speed_src speed 1k
Vxcal calx 0 0
Bcal cal_src 0 V = v(VDD) * v(calx)
Rcal cal_src cal 1k
Vxsel0 sel0x 0 0
Bsel0 sel0_src 0 V = v(VDD) * v(sel0x)
Rsel0 sel0_src sel0 1k
Vxsel1 sel1x 0 0
Bsel1 sel1_src 0 V = v(VDD) * v(sel1x)
Rsel1 sel1_src sel1 1k
Vxsel2 sel2x 0 0
Bsel2 sel2_src 0 V = v(VDD) * v(sel2x)
Rsel2 sel2_src sel2 1k
Vxsel3 sel3x 0 0
Bsel3 sel3_src 0 V = v(VDD) * v(sel3x)
Rsel3 sel3_src sel3 1k
Vxsel4 sel4x 0 0
Bsel4 sel4_src 0 V = v(VDD) * v(sel4x)
Rsel4 sel4_src sel4 1k
Vxsel5 sel5x 0 0
Bsel5 sel5_src 0 V = v(VDD) * v(sel5x)
Rsel5 sel5_src sel5 1k
Vxsel6 sel6x 0 0
Bsel6 sel6_src 0 V = v(VDD) * v(sel6x)
Rsel6 sel6_src sel6 1k
Vxsel7 sel7x 0 0
Bsel7 sel7_src 0 V = v(VDD) * v(sel7x)
Rsel7 sel7_src sel7 1k
Vxsel8 sel8x 0 0
Bsel8 sel8_src 0 V = v(VDD) * v(sel8x)
Rsel8 sel8_src sel8 1k
Vxsel9 sel9x 0 0
Bsel9 sel9_src 0 V = v(VDD) * v(sel9x)
Rsel9 sel9_src sel9 1k
Vxsel10 sel10x 0 0
Bsel10 sel10_src 0 V = v(VDD) * v(sel10x)
Rsel10 sel10_src sel10 1k
Vxsel11 sel11x 0 0
Bsel11 sel11_src 0 V = v(VDD) * v(sel11x)
Rsel11 sel11_src sel11 1k
Vxsel12 sel12x 0 0
Bsel12 sel12_src 0 V = v(VDD) * v(sel12x)
Rsel12 sel12_src sel12 1k
Vxsel13 sel13x 0 0
Bsel13 sel13_src 0 V = v(VDD) * v(sel13x)
Rsel13 sel13_src sel13 1k
Vxsel14 sel14x 0 0
Bsel14 sel14_src 0 V = v(VDD) * v(sel14x)
Rsel14 sel14_src sel14 1k
Vxsel15 sel15x 0 0
Bsel15 sel15_src 0 V = v(VDD) * v(sel15x)
Rsel15 sel15_src sel15 1k

* sampling phases from the clock generator, 160 MS/s
Vclk clk_src 0 PULSE(0 {vdd} 2n 60p 60p 3.065n 6.25n)
Rclk clk_src clk 50
Xclkgen clk speed 0 trk trke stbf stbc eq VDD 0 clkgen
* the fine comparators' strobe inputs
Cstbf stbf 0 300f
* the folders' equalizer gates
Ceq eq 0 60f

* front end
Xladder vrefp vrefn tp15 tp14 tp13 tp12 tp11 tp10 tp9 tp8 tp7 tp6 tp5 tp4 tp3 tp2 tp1 tp0 VDD 0 ladder
Xmux inp inn tp15 tp14 tp13 tp12 tp11 tp10 tp9 tp8 tp7 tp6 tp5 tp4 tp3 tp2 tp1 tp0 tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 cal sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 outp outn VDD 0 mux
Xth outp outn trk trke vb op on VDD 0 th
Xshift op on p0 p4 p8 p12 p16 p20 p24 p28 p32 p36 p40 p44 p48 p52 p56 p60 p64 p68 p72 p76 p80 p84 p88 p92 p30 p46 p62
+ n0 n4 n8 n12 n16 n20 n24 n28 n32 n36 n40 n44 n48 n52 n56 n60 n64 n68 n72 n76 n80 n84 n88 n92 n30 n46 n62 ns nc speed VDD 0 shift
Xbias vrefp vrefn ibias speed ns nc nt nu nl vb loop loop VDD 0 bias

.include "$ROOT/benches/strings_load.inc"

.control
set num_threads=1
save v(stbf) v(p16) v(n76) v(p32) v(n60) v(p48) v(n44) v(p64) v(n28) v(p76) v(n16) v(p92) v(n92) v(p0) v(op) v(on) v(outp) v(outn) v(vb) v(vdd) v(xbias.vb_level) v(xbias.op_level) v(xbias.rep_p) v(xbias.rep_n) v(xbias.sense) v(xfold0.tailp0) v(xfold0.tailp1) v(xfold0.tailp2) v(xfold0.tailp3) v(xfold3.tailp3) v(ns) v(nc) v(nt) v(nu) v(nl) v(vrefp) v(vrefn) v(xth.gate_p) v(xth.gate_n) v(p20) v(n72) v(p80) v(n12) v(tp15) v(tp0)

* normal path, one DC input a boundary, read at the third fine strobe; k = 2 first for the gain
set emax = 0
let tailmin = 10
foreach k 2 18 34 50 62
  let vd = ($k - 32) * 12.5m
  alter @vinp[dc] = 0.9 + vd / 2
  alter @vinn[dc] = 0.9 - vd / 2
  tran 20p 27n
  meas tran tstrobe when v(stbf)=0.9 rise=3
  let last = floor(mean(time lt tstrobe) * length(time) + 0.5) - 1
  let kp = $k + 14
  let kn = 78 - $k
  let vtp = v(p$&kp)[last]
  let vtn = v(n$&kn)[last]
  let opm = v(op)[last]
  let onm = v(on)[last]
  if $k = 2
    let g = (opm - onm) / vd
    set gain = "$&g"
  end
  let e = abs(vtp - vtn) / $gain * 1000
  echo "cross_err_k$k = $&e"

* tail node of the pair that crosses at k: folder (k - 2)/4 mod 4, pair (k - 2)/16
  if $k = 2
    let tl = v(xfold0.tailp0)[last]
  end
  if $k = 18
    let tl = v(xfold0.tailp1)[last]
  end
  if $k = 34
    let tl = v(xfold0.tailp2)[last]
  end
  if $k = 50
    let tl = v(xfold0.tailp3)[last]
  end
  if $k = 62
    let tl = v(xfold3.tailp3)[last]
  end
  echo "tail_k$k = $&tl"
  let tailmin = min(tailmin, tl)
  if e > $emax
    set emax = "$&e"
  end
  if $k = 34
    let vbm = v(vb)[last]
    let gpm = v(xth.gate_p)[last]
    let gnm = v(xth.gate_n)[last]
    let cm34 = v(p48)[last]
    let tailm = v(xfold0.tailp2)[last]
    let nsm = v(ns)[last]
    let ntm = v(nt)[last]
    let num = v(nu)[last]
    let nlm = v(nl)[last]
    let lvm = v(xbias.vb_level)[last]
    let olm = v(xbias.op_level)[last]
    echo "op_level = $&olm"
    echo "vb = $&vbm"
    echo "vb_level = $&lvm"
    echo "op_hold = $&opm"
    echo "on_hold = $&onm"
    echo "gate_hold_p = $&gpm"
    echo "gate_hold_n = $&gnm"
    echo "pair_gate_cross = $&cm34"
    echo "pair_tail = $&tailm"
    echo "ns = $&nsm"
    echo "nt = $&ntm"
    echo "nu = $&num"
    echo "nl = $&nlm"
    let repd = v(xbias.rep_p)[last] - v(xbias.rep_n)[last]
    let osd = v(xbias.sense)[last] - v(xbias.rep_n)[last]
    let istr = (v(p0)[last] - v(p92)[last]) / 92
    echo "diag replica diff $&repd ota in $&osd string drop per segment $&istr"
  end
  if $k = 62
    let gtop = v(xth.gate_p)[last]
    let bottom = v(n92)[last]
    let vds = v(vdd)[0] - opm
    let g = (opm - onm) / vd
    echo "gate_hold_top = $&gtop"
    echo "op_hold_top = $&opm"
    echo "follower_vds_top = $&vds"
    echo "string_bottom = $&bottom"
    echo "gain_top = $&g"
  end
end
echo "gain = $gain"
echo "tail_min_v = $&tailmin"

* consecutive levels, codes 13 then 14: the input steps 0.8 ns after the second clock
* edge, as the staircase benches step it, and the third strobe reads the sample of the
* third edge; against code 14 held from the start
* each tran makes a new plot, so values that outlive it are kept in variables
let vfirst = (13 - 31.5) * 12.5m
let vsecond = (14 - 31.5) * 12.5m
let half = (vsecond - vfirst) / 2
let mhalf = -half
set vfirst = "$&vfirst"
set vsecond = "$&vsecond"
set half = "$&half"
set mhalf = "$&mhalf"
foreach case 0 1
  if $case = 0
    alter @vinp[dc] = 0.9 + $vsecond / 2
    alter @vinn[dc] = 0.9 - $vsecond / 2
  else
    alter @vinp[dc] = 0.9 + $vfirst / 2
    alter @vinn[dc] = 0.9 - $vfirst / 2
    alter @vstepp[pwl] = [ 0 0 9.05n 0 10.05n $half ]
    alter @vstepn[pwl] = [ 0 0 9.05n 0 10.05n $mhalf ]
  end
  tran 20p 27n
  meas tran tstrobe when v(stbf)=0.9 rise=3
  let last = floor(mean(time lt tstrobe) * length(time) + 0.5) - 1
  let held = v(op)[last] - v(on)[last]
  set held$case = "$&held"
end
alter @vstepp[pwl] = [ 0 0 1 0 ]
alter @vstepn[pwl] = [ 0 0 1 0 ]
let history = abs($held1 - $held0) / $gain * 1000
echo "history_mv = $&history"
echo "cross_err_mv = $emax"

* calibration path, CAL high and one SEL, input at mid-scale
alter @vinp[dc] = 0.9
alter @vinn[dc] = 0.9
alter vxcal dc = 1
set calmax = 0
foreach n 0 8 15
  alter vxsel$n dc = 1
  tran 20p 27n
  meas tran tstrobe when v(stbf)=0.9 rise=3
  let last = floor(mean(time lt tstrobe) * length(time) + 0.5) - 1
  let kp = 16 + 4 * $n
  let kn = 76 - 4 * $n
  let vtp = v(p$&kp)[last]
  let vtn = v(n$&kn)[last]
  let e = abs(vtp - vtn) / $gain * 1000
  echo "cal_cross_err_n$n = $&e"
  if e > $calmax
    set calmax = "$&e"
  end
  alter vxsel$n dc = 0
end
echo "cal_cross_err_mv = $calmax"

* selected tap against the ideal tap 62, with the converter input unpowered and high
alter vxsel15 dc = 1
foreach vin 0 1.4
  alter @vinp[dc] = $vin
  alter @vinn[dc] = $vin
  tran 20p 27n
  meas tran tstrobe when v(stbf)=0.9 rise=3
  let last = floor(mean(time lt tstrobe) * length(time) + 0.5) - 1
  let ideal = v(vrefn)[last] + 62 / 64 * (v(vrefp)[last] - v(vrefn)[last])
  let e = (v(outp)[last] - ideal) * 1000
  if $vin = 0
    echo "mux_tap_err_mv = $&e"
  else
    echo "mux_tap_err_high_mv = $&e"
  end
end
.endc

.end
