* Folding amplifier: four trimmed degenerated LVT pairs, two outer dummies, a centring pair

.subckt fold GP6 GP5 GP4 GP3 GP2 GP1 GP0 GN6 GN5 GN4 GN3 GN2 GN1 GN0 OUTP OUTN
+ TRIM15 TRIM14 TRIM13 TRIM12 TRIM11 TRIM10 TRIM9 TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ DEC SPEED EQ NT NU NL VDD VSS

* loads
* R_L is 5 kohm fast and 20 kohm slow. The upper 15 kohm segment is shorted by a
* 20/0.15 PMOS in fast mode, whose 70 ohm is counted in the lower segment.
XRLp loadp OUTP VSS sky130_fd_pr__res_high_po W=0.69 L=9.3
XRXp VDD loadp VSS sky130_fd_pr__res_high_po W=0.69 L=30.7
XSLp loadp nspeed VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XRLn loadn OUTN VSS sky130_fd_pr__res_high_po W=0.69 L=9.3
XRXn VDD loadn VSS sky130_fd_pr__res_high_po W=0.69 L=30.7
XSLn loadn nspeed VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* bleeds, 45 NL units a side
* Seven pairs put 350 uA on each side. The bleeds carry 225 uA, so R_L sees about 125 uA
* and I_T R_L is 0.5 V. m with equal mult gives one draw of the whole 45-unit area.
XBp OUTP NL VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=45 mult=45
XBn OUTN NL VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=45 mult=45

* output equalization while EQ is high
* The outputs start every hold from zero difference, so a crossing stays where it is however
* far the output has settled when the comparators strobe. Without it the output carries
* part of its track-phase value into the decision, which moved crossings by over an LSB.
* LVT 4/0.15 and 16/0.35: about 300 ohm in parallel, against 2 R_L of 10 kohm
XEQn OUTP EQ OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XEQp OUTP eqb OUTN VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=24.87
XIP_eqb eqb EQ VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN_eqb eqb EQ VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pair 0
* LVT 40/0.35: pair sigma(Vos) about 2 mV, tail node 0.3 V at tt with gates at 0.94 V.
* 20/0.35 pairs load the strings less, but they run in stronger inversion, so the
* neighbours' tails halve the folder gain and the end dummies sit 3 LSB inward.
* R_s: two 207 ohm ends plus the 40/0.15 switch (about 20 ohm) give 434 ohm fast;
* the 2.19 kohm middle makes it 2.60 kohm slow, six times, so that eta is about the same
* in both modes. Generic poly, as the bias resistor.
* Half tails of 4 NT units (8/4, so that a pair's current hardly follows its tail node),
* DAC bit b of 2^(b+2) NU units, DEC of 2 NU units.
* A fixed 2-unit leg on the P side balances the DEC leg while DEC is low, so code c sits
* (c - 7.5) steps from balance in conversion and each decision half a step below it.
* Switches 2/0.15 drop a few mV at 32 uA.
XMP0 OUTN GP0 tailp0 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMN0 OUTP GN0 tailn0 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XRSP0 tailp0 degp0 sky130_fd_pr__res_generic_po W=1 L=4.05
XRSX0 degp0 degn0 sky130_fd_pr__res_generic_po W=1 L=43.0
XRSN0 degn0 tailn0 sky130_fd_pr__res_generic_po W=1 L=4.05
XSS0 degp0 SPEED degn0 VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XTp0 tailp0 NT VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
XTn0 tailn0 NT VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
XDN0_3 tailn0 TRIM3 dac0_3 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP0_3 tailp0 ntrim3 dac0_3 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU0_3 dac0_3 NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
XDN0_2 tailn0 TRIM2 dac0_2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP0_2 tailp0 ntrim2 dac0_2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU0_2 dac0_2 NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
XDN0_1 tailn0 TRIM1 dac0_1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP0_1 tailp0 ntrim1 dac0_1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU0_1 dac0_1 NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
XDN0_0 tailn0 TRIM0 dac0_0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP0_0 tailp0 ntrim0 dac0_0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU0_0 dac0_0 NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
XDN0_h tailn0 ndec dec0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP0_h tailp0 DEC dec0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU0_h dec0 NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XU0_b tailp0 NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2

* pair 1
XMP1 OUTP GP1 tailp1 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMN1 OUTN GN1 tailn1 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XRSP1 tailp1 degp1 sky130_fd_pr__res_generic_po W=1 L=4.05
XRSX1 degp1 degn1 sky130_fd_pr__res_generic_po W=1 L=43.0
XRSN1 degn1 tailn1 sky130_fd_pr__res_generic_po W=1 L=4.05
XSS1 degp1 SPEED degn1 VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XTp1 tailp1 NT VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
XTn1 tailn1 NT VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
XDN1_3 tailn1 TRIM7 dac1_3 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP1_3 tailp1 ntrim7 dac1_3 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU1_3 dac1_3 NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
XDN1_2 tailn1 TRIM6 dac1_2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP1_2 tailp1 ntrim6 dac1_2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU1_2 dac1_2 NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
XDN1_1 tailn1 TRIM5 dac1_1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP1_1 tailp1 ntrim5 dac1_1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU1_1 dac1_1 NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
XDN1_0 tailn1 TRIM4 dac1_0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP1_0 tailp1 ntrim4 dac1_0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU1_0 dac1_0 NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
XDN1_h tailn1 ndec dec1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP1_h tailp1 DEC dec1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU1_h dec1 NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XU1_b tailp1 NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2

* pair 2
XMP2 OUTN GP2 tailp2 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMN2 OUTP GN2 tailn2 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XRSP2 tailp2 degp2 sky130_fd_pr__res_generic_po W=1 L=4.05
XRSX2 degp2 degn2 sky130_fd_pr__res_generic_po W=1 L=43.0
XRSN2 degn2 tailn2 sky130_fd_pr__res_generic_po W=1 L=4.05
XSS2 degp2 SPEED degn2 VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XTp2 tailp2 NT VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
XTn2 tailn2 NT VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
XDN2_3 tailn2 TRIM11 dac2_3 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP2_3 tailp2 ntrim11 dac2_3 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU2_3 dac2_3 NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
XDN2_2 tailn2 TRIM10 dac2_2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP2_2 tailp2 ntrim10 dac2_2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU2_2 dac2_2 NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
XDN2_1 tailn2 TRIM9 dac2_1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP2_1 tailp2 ntrim9 dac2_1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU2_1 dac2_1 NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
XDN2_0 tailn2 TRIM8 dac2_0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP2_0 tailp2 ntrim8 dac2_0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU2_0 dac2_0 NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
XDN2_h tailn2 ndec dec2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP2_h tailp2 DEC dec2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU2_h dec2 NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XU2_b tailp2 NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2

* pair 3
XMP3 OUTP GP3 tailp3 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMN3 OUTN GN3 tailn3 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XRSP3 tailp3 degp3 sky130_fd_pr__res_generic_po W=1 L=4.05
XRSX3 degp3 degn3 sky130_fd_pr__res_generic_po W=1 L=43.0
XRSN3 degn3 tailn3 sky130_fd_pr__res_generic_po W=1 L=4.05
XSS3 degp3 SPEED degn3 VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XTp3 tailp3 NT VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
XTn3 tailn3 NT VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
XDN3_3 tailn3 TRIM15 dac3_3 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP3_3 tailp3 ntrim15 dac3_3 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_3 dac3_3 NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
XDN3_2 tailn3 TRIM14 dac3_2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP3_2 tailp3 ntrim14 dac3_2 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_2 dac3_2 NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
XDN3_1 tailn3 TRIM13 dac3_1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP3_1 tailp3 ntrim13 dac3_1 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_1 dac3_1 NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
XDN3_0 tailn3 TRIM12 dac3_0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP3_0 tailp3 ntrim12 dac3_0 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_0 dac3_0 NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
XDN3_h tailn3 ndec dec3 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP3_h tailp3 DEC dec3 VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3_h dec3 NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XU3_b tailp3 NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2

* pair 4, lower dummy, one pair spacing below pair 0, with the trimmed pairs' total tail of
* 8 NT and 64 NU units
* Untrimmed. It gives pair 0 a neighbour on each side, so every trimmed pair sees the
* same pull from its neighbours and none sits off its tap by a one-sided tail.
XMP4 OUTP GP4 tailp4 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMN4 OUTN GN4 tailn4 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XRSP4 tailp4 degp4 sky130_fd_pr__res_generic_po W=1 L=4.05
XRSX4 degp4 degn4 sky130_fd_pr__res_generic_po W=1 L=43.0
XRSN4 degn4 tailn4 sky130_fd_pr__res_generic_po W=1 L=4.05
XSS4 degp4 SPEED degn4 VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XTp4 tailp4 NT VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
XTn4 tailn4 NT VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
XU4p tailp4 NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
XU4n tailn4 NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32

* pair 5, upper dummy, one pair spacing above pair 3
XMP5 OUTN GP5 tailp5 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMN5 OUTP GN5 tailn5 VSS sky130_fd_pr__nfet_01v8_lvt W=40 L=0.35 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XRSP5 tailp5 degp5 sky130_fd_pr__res_generic_po W=1 L=4.05
XRSX5 degp5 degn5 sky130_fd_pr__res_generic_po W=1 L=43.0
XRSN5 degn5 tailn5 sky130_fd_pr__res_generic_po W=1 L=4.05
XSS5 degp5 SPEED degn5 VSS sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XTp5 tailp5 NT VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
XTn5 tailn5 NT VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
XU5p tailp5 NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
XU5n tailn5 NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32

* pair 6, centring, in two halves
* Each half is an on device from a string's top tap and an off device with its gate at
* VSS, on a half tail. Together they add a constant I_T that centres the folded output.
* One half hangs on the OP string and one on the ON string: a single centring device
* would carry its tail node along with the input, and the tail units' output conductance
* would then make a current that moves the end crossings of the folder by 0.4 LSB.
* 20/0.35: half a pair device at half the current, the same density
XMA6 OUTN GP6 taila6 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
XMAX6 OUTP VSS taila6 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
XTa6 taila6 NT VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
XUa6 taila6 NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
XMB6 OUTN GN6 tailb6 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
XMBX6 OUTP VSS tailb6 VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.35 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
XTb6 tailb6 NT VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
XUb6 tailb6 NU VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32

* complements
XIP_ntrim15 ntrim15 TRIM15 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN_ntrim15 ntrim15 TRIM15 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP_ntrim14 ntrim14 TRIM14 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN_ntrim14 ntrim14 TRIM14 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP_ntrim13 ntrim13 TRIM13 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN_ntrim13 ntrim13 TRIM13 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP_ntrim12 ntrim12 TRIM12 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN_ntrim12 ntrim12 TRIM12 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP_ntrim11 ntrim11 TRIM11 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN_ntrim11 ntrim11 TRIM11 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP_ntrim10 ntrim10 TRIM10 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN_ntrim10 ntrim10 TRIM10 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP_ntrim9 ntrim9 TRIM9 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN_ntrim9 ntrim9 TRIM9 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP_ntrim8 ntrim8 TRIM8 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN_ntrim8 ntrim8 TRIM8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP_ntrim7 ntrim7 TRIM7 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN_ntrim7 ntrim7 TRIM7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP_ntrim6 ntrim6 TRIM6 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN_ntrim6 ntrim6 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP_ntrim5 ntrim5 TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN_ntrim5 ntrim5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP_ntrim4 ntrim4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN_ntrim4 ntrim4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP_ntrim3 ntrim3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN_ntrim3 ntrim3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP_ntrim2 ntrim2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN_ntrim2 ntrim2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP_ntrim1 ntrim1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN_ntrim1 ntrim1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP_ntrim0 ntrim0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN_ntrim0 ntrim0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP_ndec ndec DEC VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN_ndec ndec DEC VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP_nspeed nspeed SPEED VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN_nspeed nspeed SPEED VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
cwoutp OUTP VSS 10f
cwoutn OUTN VSS 10f
cwnt NT VSS 20f
cwnu NU VSS 20f
cwnl NL VSS 20f

.ends fold
