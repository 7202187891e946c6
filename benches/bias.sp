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
* A copy of cells/bias.spice, opened between the OTA output and the mirror gate. Keep it in
* step with the cell. A 1 MH choke closes the loop at DC and a 1 F capacitor injects the test
* signal, so T = -v(ota_out) / v(loop_g).
.subckt bias_open VREFP VREFN IBIAS SPEED NS NC NT NU NL VB ota_out loop_g VDD VSS
XMspn speedb SPEED VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMspp speedb SPEED VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMib IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XMibm pref IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XMpref pref pref VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XMntf NT pref VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
XMntd NT NT VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4 m=4
XMnts nt_slow NT VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=12 m=12
XMntsw NT speedb nt_slow VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMnlm NL NT VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2
XMnld NL NL VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XMrp rep_d VREFP rep_p rep_p sky130_fd_pr__nfet_03v3_nvt W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2
XMrn rep_d VREFN rep_n rep_n sky130_fd_pr__nfet_03v3_nvt W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2
XRdrop0 VDD rdrop sky130_fd_pr__res_generic_po W=4 L=60
XRdrop1 rdrop rep_d sky130_fd_pr__res_generic_po W=4 L=60
XRloop0 rep_p rloop1 sky130_fd_pr__res_generic_po W=4 L=81.0
XRloop1 rloop1 rloop2 sky130_fd_pr__res_generic_po W=4 L=81.0
XRloop2 rloop2 rloop3 sky130_fd_pr__res_generic_po W=4 L=81.0
XRloop3 rloop3 sense sky130_fd_pr__res_generic_po W=4 L=81.0
XMcx sense NC sense_s VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4
XMsx sense_s NS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4
XMcy rep_n NC rep_s VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4
XMsy rep_s NS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4
XMotat ota_tail pref VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMota1 ota_d sense ota_tail ota_tail sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMota2 ota_out rep_n ota_tail ota_tail sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMota3 ota_d ota_d VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMota4 ota_out ota_d VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCc ota_out VSS sky130_fd_pr__cap_mim_m3_1 W=38 L=38 mf=1
XMg pmir loop_g VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMpmir pmir pmir VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=5 m=5
XMsup start pref VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsud start NC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsuk pmir start VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnsf NS pmir VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=15 m=15
XMnsc NS NC ns_s VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=3 m=3
XMnsd ns_s NS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=3 m=3
XMncf NC pmir VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMncd NC NC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMncc VSS NC VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=4 m=4
XMnuf NU pmir VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
XMnud NU NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=20 m=20
XMnus nu_slow NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=60 m=60
XMnusw NU speedb nu_slow VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbl vb_level pmir VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=6 m=6
XRvb0 vb_level rvb1 sky130_fd_pr__res_generic_po W=1 L=102.8
XRvb1 rvb1 rvb2 sky130_fd_pr__res_generic_po W=1 L=102.8
XRvb2 rvb2 rvb3 sky130_fd_pr__res_generic_po W=1 L=102.8
XRvb3 rvb3 rvb4 sky130_fd_pr__res_generic_po W=1 L=102.8
XRvb4 rvb4 rvb5 sky130_fd_pr__res_generic_po W=1 L=102.8
XRvb5 rvb5 rvb6 sky130_fd_pr__res_generic_po W=1 L=102.8
XRvb6 rvb6 rvb7 sky130_fd_pr__res_generic_po W=1 L=102.8
XRvb7 rvb7 rvb8 sky130_fd_pr__res_generic_po W=1 L=102.8
XRvb8 rvb8 rvb9 sky130_fd_pr__res_generic_po W=1 L=102.8
XRvb9 rvb9 rvb10 sky130_fd_pr__res_generic_po W=1 L=102.8
XRvb10 rvb10 rvb11 sky130_fd_pr__res_generic_po W=1 L=102.8
XRvb11 rvb11 VSS sky130_fd_pr__res_generic_po W=1 L=102.8
XMvbd vb_gate vb_gate vb_level vb_level sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMvbk vb_gate NS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvbs VB pmir VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XMvbo VSS vb_gate VB VB sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCvb VB VSS sky130_fd_pr__cap_mim_m3_1 W=32 L=32 mf=1
cwns NS VSS 100f
cwnc NC VSS 100f
cwnt NT VSS 100f
cwnu NU VSS 100f
cwnl NL VSS 100f
cwvb VB VSS 100f
cwsense sense VSS 20f
.ends bias_open

Vdda VDDA 0 {vdd}
Iibias_a 0 ibias_a 10u
Ribias_a ibias_a 0 1meg
Xopen vrefp vrefn ibias_a VDDA ns_a nc_a nt_a nu_a nl_a vb_a ota_out loop_g VDDA 0 bias_open
Lbreak ota_out loop_g 1meg
Cinject inject loop_g 1
Vinject inject 0 DC 0 AC 1
* NS and NC gates of the four strings (loaded and drive strings), drains near the string bottoms
Vnsd_a nsd_a 0 0.75
Xncload_p nsd_a nc_a nsd_p 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=48 m=48
Xnsload_p nsd_p ns_a 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=48 m=48
Xncload_n nsd_a nc_a nsd_n 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=48 m=48
Xnsload_n nsd_n ns_a 0 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=48 m=48
cwns_a ns_a 0 200f
Cvb_a vb_a 0 1p

* Start-up and speed change on the real cell
* VDD ramps in 1 us, SPEED falls at 4 us. TRK and TRKE stay high, so the follower gates load VB.
Vddr VDDR 0 PWL(0 0 1u {vdd})
Iibias_r 0 ibias_r 10u
Ribias_r ibias_r 0 1meg
Bspeed speed_src 0 V = v(VDDR) * (time < 4u ? 1 : 0)
Rspeed speed_src speed 1k
Cspeed speed 0 50f
Btrk trk_src 0 V = v(VDDR)
Rtrk trk_src trk 50
Rtrke trk_src trke 50
Vinp inp_src 0 0.9
Rinp inp_src inp 50
Rinn inp_src inn 50
Xbias vrefp vrefn ibias_r speed ns nc nt nu nl vb VDDR 0 bias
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
tran 1n 7u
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
