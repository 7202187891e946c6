* Sampling and strobe phases from the bench clock

.subckt clkgen CLK SPEED CALC TRK TRKE STBF STBC EQ VDD VSS

* input buffer
* 1/0.15 and 0.5/0.15 first stage: light load on the clock pin
XB1P CB CLK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB1N CB CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 3/0.15 and 1.5/0.15: the release delay, the hold gate and the STBF gate
XB2P CK CB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB2N CK CB VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=4.58 ps=4.58

* static complements, minimum inverters
XSIP SPEEDB SPEED VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSIN SPEEDB SPEED VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKIP CALCB CALC VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKIN CALCB CALC VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* release delay: KA rises about 0.2 ns into the hold, 0.7 ns in slow mode
* KA rises shortly after the hold starts and, through the equalization delay below,
* releases EQ. It falls the same delay after CLK falls and raises STBF. Its two edges
* come through the same devices, so the settling window is the clock's high phase less
* the equalization delay, whatever the corner, and about four times longer at 40 MS/s,
* where SPEED also quadruples the poly. The window then depends on the clock's duty cycle.
* 2/0.15 and 1/0.15 driver, so that Y switches fast and the TG only sees it near a rail
XDP Y CK VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN Y CK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* poly of the folders' loads, 10 kohm, and 33 kohm more in slow mode
XRS Y M VSS sky130_fd_pr__res_high_po W=0.35 L=32.0
* 2/0.15 and 1/0.15 TG: a few hundred ohms near the rails
XGP Y SPEEDB M VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGN Y SPEED M VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRF M X VSS sky130_fd_pr__res_high_po W=0.35 L=10.0
* 1/1 gate capacitors to both rails, one of them inverted on either edge
XCN VSS X VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP VDD X VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/0.15 and 0.42/0.15 detector: its threshold stays at half the supply over corners
XKP KA X VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKN KA X VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* decision delay: ZB is KA delayed by about 0.7 ns, 1.4 ns in slow mode
* The hold ends on ZB, so tracking resumes about 1 ns after the fine strobe, once a
* comparator fed with 1 mV has decided. The comparators regenerate slowest at ff_hot,
* where an inverter chain is fastest, so most of this delay is poly RC.
* same driver, capacitors and detector as the release delay, 60 kohm, and 60 kohm more in
* slow mode, where a comparator fed with 1 mV at ss_cold decided within 0.1 ns of the
* track and the hold can well spare the time
XBDP YB KA VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBDN YB KA VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRBS YB MB VSS sky130_fd_pr__res_high_po W=0.35 L=60.0
* 2/0.15 and 1/0.15 TG, as in the release delay
XBGP YB SPEEDB MB VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBGN YB SPEED MB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB MB XB VSS sky130_fd_pr__res_high_po W=0.35 L=60.0
XCBN VSS XB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCBP VDD XB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBKP ZB XB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBKN ZB XB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Z = NAND(ZB, KE), the STBC driver's input
* ZB ends the hold and KE releases EQ, so both keep their load: ZB sees the 1/0.15 and
* 0.5/0.15 gates of the inverter that was here, KE only 0.42/0.15 gates
XZ5P Z ZB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XZ6P Z KE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XZ5N Z ZB ZN VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XZ6N ZN KE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* STBF = NOR(KA, CK), high from the fall of KA to the next rising edge
* The comparators reset at the rising edge, while EQ shorts their inputs, and their
* latches hold the result for the controller.
* 2/0.15 series PMOS and 0.5/0.15 NMOS, then 2/1 and the 6/3 driver of sixteen tails
XF1P FA CK VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF2P FN KA FA VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF1N FN KA VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF2N FN CK VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XF3P FB FN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XF3N FB FN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF4P STBF FB VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XF4N STBF FB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=4.58 ps=9.16

* STBC = ZB and KE: the coarse and range comparators decide once the strings have come
* close to their taps, about 1.3 ns into the hold and 3.7 ns in slow mode, and reset when
* the hold ends. On ZB alone they decided 1.5 ns into a slow-mode hold, when the strings
* without their drive strings had covered only about two thirds of the step, and the
* upper coarse boundary sat near code 56 instead of 48.
* 3/0.15 and 1.5/0.15: five comparator tails
XAP STBC Z VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XAN STBC Z VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=4.58 ps=4.58

* hold = CK or ZB, which ends the hold the decision delay after STBF
* 2/0.15 series PMOS, 0.5/0.15 NMOS: NOR with balanced edges
XN1P HA CK VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2P HN ZB HA VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1N HN CK VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2N HN ZB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* TRKE: two stages after the NOR
* 2/0.15 and 1/0.15, then 8/0.15 and 4/0.15: about 200 fF of switch gates at under 100 ps
XE1P E1 HN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE1N E1 HN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE2P TRKE E1 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XE2N TRKE E1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* TRK: four stages, so it follows TRKE by about 100 ps
* 1/0.15 and 0.5/0.15 spacer stages, then the same driver as TRKE
XT1P T1 HN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1N T1 HN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT2P T2 T1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2N T2 T1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XT3P T3 T2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3N T3 T2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT4P TRK T3 VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XT4N TRK T3 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* equalization delay: KE is KA delayed by about 1.1 ns, 3 ns in slow mode
* The strings swing from mid-scale every hold. The folder outputs are released once the
* strings have come close to their taps, so that they rise from zero difference towards
* their final values and carry little of the folds swept on the way. Released with KA,
* 0.2 ns into the hold, they carried those folds into the decision and the end codes of
* a convert run read up to four codes toward mid-scale. Poly RC again, so that the
* window to the strobe shrinks only by this delay's spread over corners.
* a minimum driver, so that KA's edges keep their load; capacitors and detector as in the
* release delay; 75 kohm, 225 kohm slow
XEDP YE KA VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEDN YE KA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRES YE ME VSS sky130_fd_pr__res_high_po W=0.35 L=150.0
XEGP YE SPEEDB ME VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEGN YE SPEED ME VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XREF ME XE VSS sky130_fd_pr__res_high_po W=0.35 L=75.0
XECN VSS XE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XECP VDD XE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEKP KE XE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEKN KE XE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* folder output equalization: EQ = not(KE and CALCB)
* EQ is high through the track and until KE rises, and CALC holds it high for the
* comparators' own trim.
* 2/0.15 PMOS and 2/0.15 series NMOS: four folders' equalizer gates, about 60 fF
XQP1 EQ KE VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQP3 EQ CALCB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQN1 EQ KE QN VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQN3 QN CALCB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends clkgen
