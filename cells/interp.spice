* Resistive interpolation by 4 between neighbouring folders, cyclic

.subckt interp F7 F6 F5 F4 F3 F2 F1 F0
+ Y31 Y30 Y29 Y28 Y27 Y26 Y25 Y24 Y23 Y22 Y21 Y20 Y19 Y18 Y17 Y16
+ Y15 Y14 Y13 Y12 Y11 Y10 Y9 Y8 Y7 Y6 Y5 Y4 Y3 Y2 Y1 Y0 SPEED VDD VSS

* Segments are 10 kohm in fast mode and 40 kohm in slow mode, like R_L (5 and 20 kohm),
* so a chain couples a folder to each neighbour by R_L/R_chain = 1/8 in both modes and
* the ring keeps about 0.93 of the fold fundamental in each.
* In fast mode an LVT PMOS shorts the 30 kohm part of every segment. Its 0.7 to 1.5 kohm
* at the folders' output level is 7 to 15 % of the segment, not under 1 %, which would
* need about 150 um of LVT PMOS a switch. Every segment carries the same switch, so the
* taps stay at exact quarters and only the chain's total moves, by a few percent.
* The 30 kohm part and the switch sit at the tap end of a segment, never on a folder output.
* The straps to the comparators on the folder outputs are short metal 1.

* SPEED complement, static
XSIP SPEEDB SPEED VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSIN SPEEDB SPEED VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* folder 0 to folder 1
RWP2 F0 Y4 sky130_fd_pr__res_generic_m1 W=0.14 L=2
RWN2 F1 Y5 sky130_fd_pr__res_generic_m1 W=0.14 L=2
XRP0_0 F0 MP00 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRP0_0S MP00 Y6 VSS sky130_fd_pr__res_high_po W=0.35 L=28.9
XSP0_0 MP00 SPEEDB Y6 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XRP0_1 Y6 MP01 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRP0_1S MP01 Y8 VSS sky130_fd_pr__res_high_po W=0.35 L=28.9
XSP0_1 MP01 SPEEDB Y8 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XRP0_2 Y8 MP02 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRP0_2S MP02 Y10 VSS sky130_fd_pr__res_high_po W=0.35 L=28.9
XSP0_2 MP02 SPEEDB Y10 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XRP0_3S Y10 MP03 VSS sky130_fd_pr__res_high_po W=0.35 L=28.9
XSP0_3 Y10 SPEEDB MP03 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XRP0_3 MP03 F2 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRN0_0 F1 MN00 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRN0_0S MN00 Y7 VSS sky130_fd_pr__res_high_po W=0.35 L=28.9
XSN0_0 MN00 SPEEDB Y7 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XRN0_1 Y7 MN01 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRN0_1S MN01 Y9 VSS sky130_fd_pr__res_high_po W=0.35 L=28.9
XSN0_1 MN01 SPEEDB Y9 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XRN0_2 Y9 MN02 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRN0_2S MN02 Y11 VSS sky130_fd_pr__res_high_po W=0.35 L=28.9
XSN0_2 MN02 SPEEDB Y11 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XRN0_3S Y11 MN03 VSS sky130_fd_pr__res_high_po W=0.35 L=28.9
XSN0_3 Y11 SPEEDB MN03 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XRN0_3 MN03 F3 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1

* folder 1 to folder 2
RWP6 F2 Y12 sky130_fd_pr__res_generic_m1 W=0.14 L=2
RWN6 F3 Y13 sky130_fd_pr__res_generic_m1 W=0.14 L=2
XRP1_0 F2 MP10 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRP1_0S MP10 Y14 VSS sky130_fd_pr__res_high_po W=0.35 L=28.9
XSP1_0 MP10 SPEEDB Y14 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XRP1_1 Y14 MP11 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRP1_1S MP11 Y16 VSS sky130_fd_pr__res_high_po W=0.35 L=28.9
XSP1_1 MP11 SPEEDB Y16 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XRP1_2 Y16 MP12 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRP1_2S MP12 Y18 VSS sky130_fd_pr__res_high_po W=0.35 L=28.9
XSP1_2 MP12 SPEEDB Y18 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XRP1_3S Y18 MP13 VSS sky130_fd_pr__res_high_po W=0.35 L=28.9
XSP1_3 Y18 SPEEDB MP13 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XRP1_3 MP13 F4 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRN1_0 F3 MN10 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRN1_0S MN10 Y15 VSS sky130_fd_pr__res_high_po W=0.35 L=28.9
XSN1_0 MN10 SPEEDB Y15 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XRN1_1 Y15 MN11 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRN1_1S MN11 Y17 VSS sky130_fd_pr__res_high_po W=0.35 L=28.9
XSN1_1 MN11 SPEEDB Y17 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XRN1_2 Y17 MN12 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRN1_2S MN12 Y19 VSS sky130_fd_pr__res_high_po W=0.35 L=28.9
XSN1_2 MN12 SPEEDB Y19 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XRN1_3S Y19 MN13 VSS sky130_fd_pr__res_high_po W=0.35 L=28.9
XSN1_3 Y19 SPEEDB MN13 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XRN1_3 MN13 F5 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1

* folder 2 to folder 3
RWP10 F4 Y20 sky130_fd_pr__res_generic_m1 W=0.14 L=2
RWN10 F5 Y21 sky130_fd_pr__res_generic_m1 W=0.14 L=2
XRP2_0 F4 MP20 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRP2_0S MP20 Y22 VSS sky130_fd_pr__res_high_po W=0.35 L=28.9
XSP2_0 MP20 SPEEDB Y22 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XRP2_1 Y22 MP21 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRP2_1S MP21 Y24 VSS sky130_fd_pr__res_high_po W=0.35 L=28.9
XSP2_1 MP21 SPEEDB Y24 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XRP2_2 Y24 MP22 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRP2_2S MP22 Y26 VSS sky130_fd_pr__res_high_po W=0.35 L=28.9
XSP2_2 MP22 SPEEDB Y26 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XRP2_3S Y26 MP23 VSS sky130_fd_pr__res_high_po W=0.35 L=28.9
XSP2_3 Y26 SPEEDB MP23 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XRP2_3 MP23 F6 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRN2_0 F5 MN20 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRN2_0S MN20 Y23 VSS sky130_fd_pr__res_high_po W=0.35 L=28.9
XSN2_0 MN20 SPEEDB Y23 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XRN2_1 Y23 MN21 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRN2_1S MN21 Y25 VSS sky130_fd_pr__res_high_po W=0.35 L=28.9
XSN2_1 MN21 SPEEDB Y25 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XRN2_2 Y25 MN22 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRN2_2S MN22 Y27 VSS sky130_fd_pr__res_high_po W=0.35 L=28.9
XSN2_2 MN22 SPEEDB Y27 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XRN2_3S Y27 MN23 VSS sky130_fd_pr__res_high_po W=0.35 L=28.9
XSN2_3 Y27 SPEEDB MN23 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XRN2_3 MN23 F7 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1

* folder 3 to inverted folder 0
RWP14 F6 Y28 sky130_fd_pr__res_generic_m1 W=0.14 L=2
RWN14 F7 Y29 sky130_fd_pr__res_generic_m1 W=0.14 L=2
XRP3_0 F6 MP30 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRP3_0S MP30 Y30 VSS sky130_fd_pr__res_high_po W=0.35 L=28.9
XSP3_0 MP30 SPEEDB Y30 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XRP3_1 Y30 MP31 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRP3_1S MP31 Y0 VSS sky130_fd_pr__res_high_po W=0.35 L=28.9
XSP3_1 MP31 SPEEDB Y0 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XRP3_2 Y0 MP32 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRP3_2S MP32 Y2 VSS sky130_fd_pr__res_high_po W=0.35 L=28.9
XSP3_2 MP32 SPEEDB Y2 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XRP3_3S Y2 MP33 VSS sky130_fd_pr__res_high_po W=0.35 L=28.9
XSP3_3 Y2 SPEEDB MP33 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XRP3_3 MP33 F1 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRN3_0 F7 MN30 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRN3_0S MN30 Y31 VSS sky130_fd_pr__res_high_po W=0.35 L=28.9
XSN3_0 MN30 SPEEDB Y31 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XRN3_1 Y31 MN31 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRN3_1S MN31 Y1 VSS sky130_fd_pr__res_high_po W=0.35 L=28.9
XSN3_1 MN31 SPEEDB Y1 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XRN3_2 Y1 MN32 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRN3_2S MN32 Y3 VSS sky130_fd_pr__res_high_po W=0.35 L=28.9
XSN3_2 MN32 SPEEDB Y3 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XRN3_3S Y3 MN33 VSS sky130_fd_pr__res_high_po W=0.35 L=28.9
XSN3_3 Y3 SPEEDB MN33 VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
XRN3_3 MN33 F0 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1

* wire loads to the comparators
cwy31 Y31 VSS 5f
cwy30 Y30 VSS 5f
cwy29 Y29 VSS 5f
cwy28 Y28 VSS 5f
cwy27 Y27 VSS 5f
cwy26 Y26 VSS 5f
cwy25 Y25 VSS 5f
cwy24 Y24 VSS 5f
cwy23 Y23 VSS 5f
cwy22 Y22 VSS 5f
cwy21 Y21 VSS 5f
cwy20 Y20 VSS 5f
cwy19 Y19 VSS 5f
cwy18 Y18 VSS 5f
cwy17 Y17 VSS 5f
cwy16 Y16 VSS 5f
cwy15 Y15 VSS 5f
cwy14 Y14 VSS 5f
cwy13 Y13 VSS 5f
cwy12 Y12 VSS 5f
cwy11 Y11 VSS 5f
cwy10 Y10 VSS 5f
cwy9 Y9 VSS 5f
cwy8 Y8 VSS 5f
cwy7 Y7 VSS 5f
cwy6 Y6 VSS 5f
cwy5 Y5 VSS 5f
cwy4 Y4 VSS 5f
cwy3 Y3 VSS 5f
cwy2 Y2 VSS 5f
cwy1 Y1 VSS 5f
cwy0 Y0 VSS 5f

.ends interp
