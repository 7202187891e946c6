* Bias: IBIAS mirrors, V/I loop through replica followers, VB
.subckt bias VREFP VREFN IBIAS SPEED NS NC NT NU NL VB LOOPO LOOPI VDD VSS

* speed select
XMspn speedb SPEED VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMspp speedb SPEED VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* IBIAS reference, 5 uA per unit in both modes
XMib IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XMibm pref IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
* PMOS reference, same 2/1 unit as NL
XMpref pref pref VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2

* NT: 20 uA into 4 units (fast) or 16 units (slow)
* Four units rather than two: NT carries about 60 pF of tail gates, and with 10 uA it took
* 2.3 us to settle after power-up at tt, longer than the published reset wait.
XMntf NT pref VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
XMntd NT NT VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4 m=4
* twelve more units share the current in slow mode
XMnts nt_slow NT VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=12 m=12
* 8/0.15 switch: 15 uA, under 1 mV drop
XMntsw NT speedb nt_slow VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NL: a copy of the NT unit current
XMnlm NL NT VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2
XMnld NL NL VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2

* Replica followers at the th followers' current density (100 uA on 20 um), their bodies on
* the substrate like the followers'
* Their source difference is the reference span times the follower gain, so the
* loop current, and with it the string step, carries that gain.
XMrp rep_d VREFP rep_p VSS sky130_fd_pr__nfet_03v3_nvt W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2
XMrn rep_d VREFN rep_n VSS sky130_fd_pr__nfet_03v3_nvt W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2

* Replica drains sit about 0.28 V below VDD, so that the replicas see the same drain-source
* voltage as the th followers, whose gates sit near 1.2 V in hold. The short native devices
* lose several percent of gain at low Vds, and the replicas must copy that loss.
* The drop is twice the loop current on the loop poly, so it holds over corners.
XRdrop0 VDD rdrop sky130_fd_pr__res_generic_po W=4 L=60
XRdrop1 rdrop rep_d sky130_fd_pr__res_generic_po W=4 L=60

* Loop resistor, the strings' poly at the same width
* Each string carries 4.5 times the loop current and a tap step is 1/64 of the span, so the
* loop resistor is 288 string segments (1 um each) over the ratio of the hold gain to the
* replicas' gain, about 0.86. The hold gain moves over corners in ways the replicas cannot
* see (the MIM corner in C/(C + Cp), the track settling at ss_cold), so the length centres
* the end crossings over tt, ss_cold and ff_hot rather than zeroing them at tt.
XRloop0 rep_p rloop1 sky130_fd_pr__res_generic_po W=4 L=83.93
XRloop1 rloop1 rloop2 sky130_fd_pr__res_generic_po W=4 L=83.93
XRloop2 rloop2 rloop3 sky130_fd_pr__res_generic_po W=4 L=83.93
XRloop3 rloop3 sense sky130_fd_pr__res_generic_po W=4 L=83.93

* loop sinks, 4 NS units each, cascoded like the string sinks so that both see the same drain
XMcx sense NC sense_s VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4
XMsx sense_s NS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4
XMcy rep_n NC rep_s VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4
XMsy rep_s NS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=4 m=4

* OTA, output rises with sense - rep_n
* LOOPO and LOOPI are the loop's break point, joined in core and opened by the stability bench
* 5 uA tail from the reference
XMotat ota_tail pref VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 10/2 LVT pair: inputs near 0.6 V, sigma(Vos) about 1.5 mV
XMota1 ota_d sense ota_tail ota_tail sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMota2 LOOPO rep_n ota_tail ota_tail sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMota3 ota_d ota_d VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMota4 LOOPO ota_d VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dominant pole
XCc LOOPO VSS sky130_fd_pr__cap_mim_m3_1 W=38 L=38 mf=1

* loop current into the PMOS mirror, 25 uA
* NS-size unit keeps loop_g near 0.7 V, inside the OTA's output range
XMg pmir LOOPI VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* five 2/1 units at 5 uA
XMpmir pmir pmir VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=5 m=5

* start-up
* With no loop current the replica sources float up near VDD and the OTA's PMOS pair
* turns off, a stable zero state. While NC is low a pull-down on the mirror diode starts
* the loop, and NC turns it off again. NC, not NS: with no loop current the cascode of
* the NS diode is off, so NS floats and can hold the pull-down off.
* 0.42/4 from the reference: well under 1 uA
XMsup start pref VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsud start NC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsuk pmir start VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NS: 75 uA into three units
* Three units rather than one: NS carries the gates of 72 string sinks, about 4 pF, and
* its pole sits inside the loop. With one unit the phase margin fell to 56 deg at tt.
XMnsf NS pmir VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=15 m=15
* The diode is cascoded like the sinks, so the sinks copy its 25 uA a unit at the same drain
* voltage. Without it the sinks ran 9 % below the diode and every current taken from
* pmir ran 9 % high.
XMnsc NS NC ns_s VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=3 m=3
XMnsd ns_s NS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=3 m=3

* NC: cascode gate of the NS sinks
* 1/6 at 5 uA leaves the sinks about 0.26 V of drain at tt, 0.07 V above their saturation
* voltage. With 1/4 they sat 0.18 V, at the edge of triode, and a hold step that moved NC by
* 10 mV changed the string current by 1.8 % for several nanoseconds.
XMncf NC pmir VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMncd NC NC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NC decoupling, 2 pF of gate: the string bottoms kick NC through 72 cascodes every hold,
* and the diode alone takes tens of nanoseconds to restore it
XMncc VSS NC VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=6 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=4 m=4

* NU: 20 uA into 20 units (fast) or 80 units (slow)
* Four pmir units, not one: NU carries about 60 pF of DAC unit gates, and the diode's
* transconductance sets how fast it settles after start-up and after SPEED changes.
XMnuf NU pmir VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
XMnud NU NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=20 m=20
XMnus nu_slow NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=60 m=60
XMnusw NU speedb nu_slow VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VB: the followers' output level plus a native replica's gate-source voltage
* A level of loop current on the loop poly sets where OP and ON sit in hold. A native
* diode at the followers' current density and body stands on it, so VB carries the
* followers' own shift at every corner and the string tops hold their level: with VB
* fixed the shift fell from +0.06 V at tt to -0.03 V at ss_cold and took the pair tails
* under 0.15 V there. A PMOS follower buffers the diode's gate level onto VB. The level
* is the source of a diode-connected copy of the output follower, so the two
* source-gate voltages cancel and VB follows the level at every corner. What charge the
* th leaves on VB returns to it each track: the PMOS follower sinks it at low impedance,
* and the 10 uA source supplies it when it is negative.
* twelve 2/1 units: 60 uA, of which 10 uA go to the PMOS diode and 50 uA to the native one
XMvbl vb_level pmir VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=12 m=12
* one 10/0.5 follower finger at 50 uA, the followers' 5 uA/um
XMvbr vb_level vb_level op_level VSS sky130_fd_pr__nfet_03v3_nvt W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* five 1/110 segments: about 23 kohm, OP and ON near 1.15 V in hold
XRvb0 op_level rvb1 sky130_fd_pr__res_generic_po W=1 L=110
XRvb1 rvb1 rvb2 sky130_fd_pr__res_generic_po W=1 L=110
XRvb2 rvb2 rvb3 sky130_fd_pr__res_generic_po W=1 L=110
XRvb3 rvb3 rvb4 sky130_fd_pr__res_generic_po W=1 L=110
XRvb4 rvb4 VSS sky130_fd_pr__res_generic_po W=1 L=110
* 10/0.5 LVT at 10 uA, in its own well like the output device
XMvbd vb_gate vb_gate vb_level vb_level sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 2/1 on NS: 10 uA
XMvbk vb_gate NS VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two 2/1 units: 10 uA
XMvbs VB pmir VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
* same size and current as the diode, about 3 kohm out at rest
XMvbo VSS vb_gate VB VB sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 2 pF: the track-phase charge of both hold capacitors
XCvb VB VSS sky130_fd_pr__cap_mim_m3_1 W=32 L=32 mf=1

* wire loads
cwns NS VSS 100f
cwnc NC VSS 100f
cwnt NT VSS 100f
cwnu NU VSS 100f
cwnl NL VSS 100f
cwvb VB VSS 100f
cwsense sense VSS 20f
.ends bias
