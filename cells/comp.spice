* StrongARM comparator with NOR SR latch, capacitive offset trim and calibration switches

.subckt comp INP INN STB CT3 CT2 CT1 CT0 CALC Q QB VDD VSS

* gate switches
* CALC low: GP from INP, GN from INN. CALC high: both gates from INP, so the trim
* search sees exactly zero difference without any current through a switch.
* Each gate always reaches its node through one switch of one size driven by one of
* two lines, because a mismatch between the two paths turns the pair's turn-on charge
* into offset. 16/0.35 LVT: about 1.1 kohm at ss_cold (common mode 0.98 V), where the
* switch mismatch sets what the trim cannot remove.
XSP INP CALCD GP VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=24.87
XSN INN CALCD GN VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=24.87
XTP INP CALCB GP VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=24.87
XTN INP CALCB GN VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=24.87
* 16/0.35, off: gives INN the junctions that XTP and XTN put on INP
XDN INN VDD INN VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=24.87

* switch drivers
* 2/0.15 and 1/0.15: each line carries about 100 fF of switch gate, static in operation
XIA1 CALCB CALC VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIA2 CALCB CALC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIB1 CALCD CALCB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIB2 CALCD CALCB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair and tail
* 6/0.5: pair sigma(Vos) about 3 mV at about 30 fF of gate
XM1 X1 GP S VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM2 X2 GN S VSS sky130_fd_pr__nfet_01v8 W=6 L=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* 4/0.15: fast tail, its current only speeds the decision
XM0 S STB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* cross-coupled latch
* 2/0.15: regeneration speed against the output load
XM3 ON OP X1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 OP ON X2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/0.15: balance the NMOS half of the latch
XM5 ON OP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 OP ON VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset switches
* 1/0.15: precharge well within the reset phase
XM7 ON STB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 OP STB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 X1 STB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 X2 STB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* offset trim
* Varactors with their gate on X1 or X2 and source and drain on a control line: a line
* at VSS inverts the channel, a line at VDD leaves it off. Each bit drives one varactor
* on each integrating node, the wider on X2, so only their width difference (0.4 um a
* code, about 0.35 fF) steers the balance, where one device of the smallest size would
* be about ten codes. A higher code turns them off, slows X1 against X2 and raises the
* threshold.
XC3A CT3 X2 CT3 VSS sky130_fd_pr__nfet_01v8 W=3.62 L=0.15 nf=1 ad=1.05 as=1.05 pd=7.82 ps=7.82
XC3B CT3 X1 CT3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC2A CT2 X2 CT2 VSS sky130_fd_pr__nfet_01v8 W=2.02 L=0.15 nf=1 ad=0.59 as=0.59 pd=4.62 ps=4.62
XC2B CT2 X1 CT2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC1A CT1 X2 CT1 VSS sky130_fd_pr__nfet_01v8 W=1.22 L=0.15 nf=1 ad=0.35 as=0.35 pd=3.02 ps=3.02
XC1B CT1 X1 CT1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XC0A CT0 X2 CT0 VSS sky130_fd_pr__nfet_01v8 W=0.82 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.22 ps=2.22
XC0B CT0 X1 CT0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* half-step: CALC high turns off 0.1 um more on X1 than on X2. That is a quarter code
* by itself, and with the shift that tying the gates brings it puts the end of the
* search on the nearest code (mean residual -0.01, 0.43 and -0.06 mV at tt, ff_hot
* and ss_cold, comp bench, 30 samples).
XCHA CALC X1 CALC VSS sky130_fd_pr__nfet_01v8 W=0.52 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.62 ps=1.62
XCHB CALC X2 CALC VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* balance at code 1000: one pair always on and one always off mirror the bits that are
* on and off there, so the balance holds whatever the off-state capacitance. 3.0 um
* puts the threshold within 0.05 mV of zero at tt without mismatch.
XCFA VSS X1 VSS VSS sky130_fd_pr__nfet_01v8 W=3.0 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCFB VSS X2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCGA VDD X1 VDD VSS sky130_fd_pr__nfet_01v8 W=3.62 L=0.15 nf=1 ad=1.05 as=1.05 pd=7.82 ps=7.82
XCGB VDD X2 VDD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverters
* 1/0.15 and 0.5/0.15: the same load on ON and OP whatever the latch holds, so the
* previous decision cannot bias the next one through the latch's input capacitance
XMI1 SET ON VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2 SET ON VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI3 RST OP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI4 RST OP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* NOR SR latch
* 2/0.15 series PMOS and 0.84/0.15 NMOS: minimum gates, the latch only drives logic
XMS1 NS1 RST VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2 Q QB NS1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3 Q RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMS4 Q QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMR1 NR1 SET VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2 QB Q NR1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR3 QB SET VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMR4 QB Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends comp
