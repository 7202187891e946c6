Bias cell: V/I loop phase margin, start-up and speed change

Vdd VDD 0 {vdd}

* references and bias current from the bench
Vrefp vrefp_src 0 1.1
Rrefp vrefp_src vrefp 2
Vrefn vrefn_src 0 0.7
Rrefn vrefn_src vrefn 2
Iibias 0 ibias 10u
Ribias ibias 0 1meg

* Loop gain
* The cell opened at its loop-break ports, between the OTA output and the mirror gate. A 1 MH
* choke closes the loop at DC and a 1 F capacitor injects the test signal, so
* T = -v(ota_out) / v(loop_g).

Vdda VDDA 0 {vdd}
Iibias_a 0 ibias_a 10u
Ribias_a ibias_a 0 1meg
Xopen vrefp vrefn ibias_a VDDA ns_a nc_a nt_a nu_a nl_a vb_a ota_out loop_g VDDA 0 bias
Lbreak ota_out loop_g 1meg
Cinject inject loop_g 1
Vinject inject 0 DC 0 AC 1
* NS and NC gates of the four strings (18 units a loaded string, 36 a drive string), drains
* near the string bottoms
Vnsd_a nsd_a 0 0.75
Xncload_p nsd_a nc_a nsd_p 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=54 m=54
Xnsload_p nsd_p ns_a 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=54 m=54
Xncload_n nsd_a nc_a nsd_n 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=54 m=54
Xnsload_n nsd_n ns_a 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=54 m=54
cwns_a ns_a 0 200f
Cvb_a vb_a 0 1p

* Start-up and speed change on the real cell
* VDD ramps in 1 us, SPEED falls at 4 us. TRK and TRKE stay high, so the follower gates load VB.
Vddr VDDR 0 PWL(0 0 1u {vdd})
Iibias_r 0 ibias_r 10u
Ribias_r ibias_r 0 1meg
* SPEED falls in 1 ns from a PWL, whose corners are breakpoints: a step written into the
* B source's expression had none, and at ff_hot the run crawled for over 20 CPU minutes
* after it.
Vspeedx speedx 0 PWL(0 1 4u 1 4.001u 0)
Bspeed speed_src 0 V = v(VDDR) * v(speedx)
Rspeed speed_src speed 1k
Cspeed speed 0 50f
Btrk trk_src 0 V = v(VDDR)
Rtrk trk_src trk 50
Rtrke trk_src trke 50
Vinp inp_src 0 0.9
Rinp inp_src inp 50
Rinn inp_src inn 50
Xbias vrefp vrefn ibias_r speed ns nc nt nu nl vb loop_r loop_r VDDR 0 bias
Xth inp inn trk trke vb op on VDDR 0 th
Xshift op on p0 p4 p8 p12 p16 p20 p24 p28 p32 p36 p40 p44 p48 p52 p56 p60 p64 p68 p72 p76 p80 p84 p88 p92 p30 p46 p62
+ n0 n4 n8 n12 n16 n20 n24 n28 n32 n36 n40 n44 n48 n52 n56 n60 n64 n68 n72 n76 n80 n84 n88 n92 n30 n46 n62 ns nc speed VDDR 0 shift
* stand-in loads of the four folders: 56 tail units on NT, 434 units on NU, 90 bleeds on NL each
Xntload VDDR nt 0 0 sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=224 m=224
Xnuload VDDR nu 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1736 m=1736
Xnlload 0 nl VDDR VDDR sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=360 m=360

.control
set num_threads=1

* phase margin at the unity-gain frequency
save v(ota_out) v(loop_g)
ac dec 40 1k 10G
let loopgain = -v(ota_out) / v(loop_g)
let gmag = mag(loopgain)
let gph = cph(loopgain) * 180 / pi
let dcgain = db(gmag[0])
let i = 0
let n = length(gmag)
while (gmag[i] > 1) and (i < n - 1)
  let i = i + 1
end
let ugf = frequency[i] / 1e6
let pm = 180 + gph[i]
echo "loop_dc_gain_db = $&dcgain"
echo "loop_ugf_mhz = $&ugf"
echo "phase_margin_deg = $&pm"

* start-up after the ramp, and the move to slow mode
save v(ns) v(nc) v(nt) v(nu) v(nl) v(vb)
* The transient runs in pieces of half a microsecond. Run straight through, it took
* 12 CPU minutes at ss_cold, where the time step collapsed for long stretches, and
* under a minute for the whole bench in pieces, with the same figures.
stop when time > 0.5u
tran 1n 7u
foreach t 1u 1.5u 2u 2.5u 3u 3.5u 4u 4.5u 5u 5.5u 6u 6.5u
  delete all
  stop when time > $t
  resume
end
delete all
resume
let before = time lt 3.99u
let window = (time gt 3.9u) * before
let ilast = length(time) - 1
let tstart = 0
let tspeed = 0
foreach line ns nc nt nu nl vb
  let vfirst = vecmax(v($line) * window)
  let vlast = v($line)[ilast]
  let off1 = (abs(v($line) - vfirst) gt 0.005 * vfirst) * before
  let off2 = (abs(v($line) - vlast) gt 0.005 * vlast) * (time ge 3.99u)
  let tstart = max(tstart, vecmax(off1 * time))
  let tspeed = max(tspeed, vecmax(off2 * time))
  let t1 = vecmax(off1 * time) * 1e9
  let t2 = vecmax(off2 * time) * 1e9
  echo "diag $line start $&t1 speed $&t2 before $&vfirst after $&vlast"
end
let startup = (tstart - 1u) * 1e9
let settle = (tspeed - 4u) * 1e9
echo "startup_ns = $&startup"
echo "speed_settle_ns = $&settle"
.endc

.end
