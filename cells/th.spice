* Bottom-plate track-and-hold with native source followers
.subckt th INP INN TRK TRKE VB OP ON VDD VSS

* phase complements
* 6/0.15 and 12/0.15: trkeb drives about 0.4 pF of switch gates in under 100 ps. A slow trkeb
* leaves the VB switches half on after TRK falls, which spoils the bottom-plate sampling.
XMtrkn trkb TRK VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMtrkp trkb TRK VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMtren trkeb TRKE VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMtrep trkeb TRKE VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* plate-side phases
* The clock generator puts TRKE only about 0.1 ns ahead of TRK, and trkeb takes about as
* long to turn the VB switches off. Plate charge that moves before then is lost to VB,
* 1.2 % of the held difference at tt and 1.8 % at ff_hot. The plate switches therefore
* track while TRKE or a copy of TRK two stages late is high. They open after the VB
* switches at the start of the hold, and they close with TRKE, about 0.1 ns before TRK,
* at the start of the track, which at ss_cold has no time to spare.
* 2/0.15 and 4/0.15: one NOR input
XMtrcn trkc trkb VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtrcp trkc trkb VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NOR of TRKE and trkc into the input PMOS and the short NMOS, about 0.4 pF
* 6/0.15 pull-downs, 24/0.15 series pull-ups: the drive of the 6/0.15 and 12/0.15 inverters
XMtrlbn1 trklb TRKE VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMtrlbn2 trklb trkc VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMtrlbp1 trklb_s TRKE VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMtrlbp2 trklb trkc trklb_s VDD sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* 6/0.15 and 12/0.15: the input NMOS and the short PMOS, about 0.2 pF
XMtrln trkl trklb VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMtrlp trkl trklb VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* input switches
* The NMOS half is nearly off at 0.9 V at ss, 1.62 V, -40 C, so the PMOS carries the
* track current there. Its well follows the input side, which keeps its threshold low.
* 10/0.15: about 300 ohm at tt
XMsnp INP trkl plate_p VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* 60/0.35: about 300 ohm at ss_cold
XMspp INP trklb plate_p INP sky130_fd_pr__pfet_01v8_lvt W=60 L=0.35 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
* 10/0.15: about 300 ohm at tt
XMsnn INN trkl plate_n VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* 60/0.35: about 300 ohm at ss_cold
XMspn INN trklb plate_n INN sky130_fd_pr__pfet_01v8_lvt W=60 L=0.35 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74

* plate short in hold
XMshn plate_p trklb plate_n VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMshp plate_p trkl plate_n VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* hold capacitors, metal3 plate on the input side
* The plate that sees INP sets the ON follower, because in hold a gate moves opposite
* to its own input plate.
* 16x16: 0.5 pF, kT/C 0.1 mV
XCp plate_p gate_n sky130_fd_pr__cap_mim_m3_1 W=16 L=16 mf=1
XCn plate_n gate_p sky130_fd_pr__cap_mim_m3_1 W=16 L=16 mf=1

* follower-side plates to VB while TRKE is high
* PMOS because an NMOS at 1.1 V with its gate at 1.62 V does not conduct at ss_cold. Its well
* is tied to VB, since with the well at VDD the body effect left it near 4 kohm and the
* gates did not return to VB within the track. The plates swing at most 0.2 V around VB,
* which the well diodes never conduct. No NMOS is added: its negative charge would pull
* VB down each track, and the VB follower can only sink.
* 60/0.35 LVT: about 250 ohm at ss_cold, in series with the input TG
XMvbp gate_p trkeb VB VB sky130_fd_pr__pfet_01v8_lvt W=60 L=0.35 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
XMvbn gate_n trkeb VB VB sky130_fd_pr__pfet_01v8_lvt W=60 L=0.35 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74

* followers, each string carries the whole bias
* Twelve 10/0.5 fingers make one 60 um^2 device (sigma(Vos) about 0.8 mV). The kit bins the
* native device only at W = 10, so the fingers are m copies with mult for the mismatch.
* The native device has no well of its own, so its body is the substrate.
XMfp VDD gate_p OP VSS sky130_fd_pr__nfet_03v3_nvt W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=12 m=12
XMfn VDD gate_n ON VSS sky130_fd_pr__nfet_03v3_nvt W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=12 m=12

* pedestal compensation
* When TRKE falls, the VB switches put about 40 fC on each follower gate, which lifted both
* gates about 0.2 V into every hold, and the strings, pair tails and sinks had to follow
* that step within the hold. Two small capacitors take a matching charge off the shorted
* plates when trkd falls, just after the plate switches open, so the gates rise only a few
* tens of mV. The plates are shorted in hold, so the charge moves only the common mode and
* the held difference keeps its gain. VB is set higher by as much, so the hold level stays.
* 2/0.15 and 1/0.15: trkd follows trklb, just behind the plate switches
XIdp trkd trklb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIdn trkd trklb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2.5x2.5: about 14 fF, metal3 plate on trkd
* The plates no longer reach the inputs when trkd falls, so all of its charge lands on them.
* With 3.5x3.5 the gates then sat about 0.13 V lower in hold at tt.
XCcp trkd plate_p sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5 mf=1
XCcn trkd plate_n sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5 mf=1

* wire loads
cwplatep plate_p VSS 15f
cwplaten plate_n VSS 15f
cwgatep gate_p VSS 5f
cwgaten gate_n VSS 5f
cwtrkb trkb VSS 20f
cwtrkeb trkeb VSS 10f
cwtrkd trkd VSS 10f
cwtrkc trkc VSS 5f
cwtrkl trkl VSS 10f
cwtrklb trklb VSS 10f
.ends th
