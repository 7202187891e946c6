* Resistive interpolation by 4 between neighbouring folders, cyclic

.subckt interp F7 F6 F5 F4 F3 F2 F1 F0
+ Y31 Y30 Y29 Y28 Y27 Y26 Y25 Y24 Y23 Y22 Y21 Y20 Y19 Y18 Y17 Y16
+ Y15 Y14 Y13 Y12 Y11 Y10 Y9 Y8 Y7 Y6 Y5 Y4 Y3 Y2 Y1 Y0 VDD VSS

* Segments are 10 kohm, so a chain of 40 kohm couples a folder to each neighbour by
* R_L/40k (1/8 in fast mode) and a tap with 15 fF of comparator settles in about 0.15 ns.
* The straps to the comparators on the folder outputs are short metal 1.

* folder 0 to folder 1
RWP2 F0 Y4 sky130_fd_pr__res_generic_m1 W=0.14 L=2
RWN2 F1 Y5 sky130_fd_pr__res_generic_m1 W=0.14 L=2
XRP0_0 F0 Y6 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRP0_1 Y6 Y8 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRP0_2 Y8 Y10 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRP0_3 Y10 F2 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRN0_0 F1 Y7 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRN0_1 Y7 Y9 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRN0_2 Y9 Y11 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRN0_3 Y11 F3 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1

* folder 1 to folder 2
RWP6 F2 Y12 sky130_fd_pr__res_generic_m1 W=0.14 L=2
RWN6 F3 Y13 sky130_fd_pr__res_generic_m1 W=0.14 L=2
XRP1_0 F2 Y14 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRP1_1 Y14 Y16 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRP1_2 Y16 Y18 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRP1_3 Y18 F4 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRN1_0 F3 Y15 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRN1_1 Y15 Y17 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRN1_2 Y17 Y19 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRN1_3 Y19 F5 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1

* folder 2 to folder 3
RWP10 F4 Y20 sky130_fd_pr__res_generic_m1 W=0.14 L=2
RWN10 F5 Y21 sky130_fd_pr__res_generic_m1 W=0.14 L=2
XRP2_0 F4 Y22 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRP2_1 Y22 Y24 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRP2_2 Y24 Y26 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRP2_3 Y26 F6 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRN2_0 F5 Y23 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRN2_1 Y23 Y25 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRN2_2 Y25 Y27 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRN2_3 Y27 F7 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1

* folder 3 to inverted folder 0
RWP14 F6 Y28 sky130_fd_pr__res_generic_m1 W=0.14 L=2
RWN14 F7 Y29 sky130_fd_pr__res_generic_m1 W=0.14 L=2
XRP3_0 F6 Y30 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRP3_1 Y30 Y0 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRP3_2 Y0 Y2 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRP3_3 Y2 F1 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRN3_0 F7 Y31 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRN3_1 Y31 Y1 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRN3_2 Y1 Y3 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1
XRN3_3 Y3 F0 VSS sky130_fd_pr__res_high_po W=0.35 L=9.1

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
