Interpolator: fold fundamental kept by the ring in both modes

Vdd vdd 0 {vdd}
Vcm cm 0 1.15

* folder outputs as a 10 mV fold fundamental, 45 degrees a step around the ring,
* each behind its folder's load poly (5 kohm fast, 20 kohm slow)
VF0 sF0 cm 0.010000
VF2 sF2 cm 0.007071
VF4 sF4 cm 0.000000
VF6 sF6 cm -0.007071
VF1 sF1 cm -0.010000
VF3 sF3 cm -0.007071
VF5 sF5 cm -0.000000
VF7 sF7 cm 0.007071
XLFF0 sF0 fF0 0 sky130_fd_pr__res_high_po W=0.69 L=9.3
XLFF2 sF2 fF2 0 sky130_fd_pr__res_high_po W=0.69 L=9.3
XLFF4 sF4 fF4 0 sky130_fd_pr__res_high_po W=0.69 L=9.3
XLFF6 sF6 fF6 0 sky130_fd_pr__res_high_po W=0.69 L=9.3
XLFF1 sF1 fF1 0 sky130_fd_pr__res_high_po W=0.69 L=9.3
XLFF3 sF3 fF3 0 sky130_fd_pr__res_high_po W=0.69 L=9.3
XLFF5 sF5 fF5 0 sky130_fd_pr__res_high_po W=0.69 L=9.3
XLFF7 sF7 fF7 0 sky130_fd_pr__res_high_po W=0.69 L=9.3
XLSF0 sF0 mF0 0 sky130_fd_pr__res_high_po W=0.69 L=30.7
XLTF0 mF0 gF0 0 sky130_fd_pr__res_high_po W=0.69 L=9.3
XLSF2 sF2 mF2 0 sky130_fd_pr__res_high_po W=0.69 L=30.7
XLTF2 mF2 gF2 0 sky130_fd_pr__res_high_po W=0.69 L=9.3
XLSF4 sF4 mF4 0 sky130_fd_pr__res_high_po W=0.69 L=30.7
XLTF4 mF4 gF4 0 sky130_fd_pr__res_high_po W=0.69 L=9.3
XLSF6 sF6 mF6 0 sky130_fd_pr__res_high_po W=0.69 L=30.7
XLTF6 mF6 gF6 0 sky130_fd_pr__res_high_po W=0.69 L=9.3
XLSF1 sF1 mF1 0 sky130_fd_pr__res_high_po W=0.69 L=30.7
XLTF1 mF1 gF1 0 sky130_fd_pr__res_high_po W=0.69 L=9.3
XLSF3 sF3 mF3 0 sky130_fd_pr__res_high_po W=0.69 L=30.7
XLTF3 mF3 gF3 0 sky130_fd_pr__res_high_po W=0.69 L=9.3
XLSF5 sF5 mF5 0 sky130_fd_pr__res_high_po W=0.69 L=30.7
XLTF5 mF5 gF5 0 sky130_fd_pr__res_high_po W=0.69 L=9.3
XLSF7 sF7 mF7 0 sky130_fd_pr__res_high_po W=0.69 L=30.7
XLTF7 mF7 gF7 0 sky130_fd_pr__res_high_po W=0.69 L=9.3

Rspeedf vdd speedf 1k
Rspeeds speeds 0 1k
Xfast fF7 fF6 fF5 fF4 fF3 fF2 fF1 fF0 y31 y30 y29 y28 y27 y26 y25 y24 y23 y22 y21 y20 y19 y18 y17 y16 y15 y14 y13 y12 y11 y10 y9 y8 y7 y6 y5 y4 y3 y2 y1 y0 speedf vdd 0 interp
Xslow gF7 gF6 gF5 gF4 gF3 gF2 gF1 gF0 z31 z30 z29 z28 z27 z26 z25 z24 z23 z22 z21 z20 z19 z18 z17 z16 z15 z14 z13 z12 z11 z10 z9 z8 z7 z6 z5 z4 z3 z2 z1 z0 speeds vdd 0 interp

.control
set num_threads=1
op
let fold_kept_fast = (v(fF0) - v(cm))/(v(sF0) - v(cm))
let fold_kept_slow = (v(gF0) - v(cm))/(v(sF0) - v(cm))
* tap at a quarter from folder 0 towards folder 1, against its ideal place
let tap_err_fast_pct = ((v(y6) - v(cm)) - 0.75*(v(fF0) - v(cm)) - 0.25*(v(fF2) - v(cm)))/(v(fF0) - v(cm))*100
let tap_err_slow_pct = ((v(z6) - v(cm)) - 0.75*(v(gF0) - v(cm)) - 0.25*(v(gF2) - v(cm)))/(v(gF0) - v(cm))*100
echo "fold_kept_fast = $&fold_kept_fast"
echo "fold_kept_slow = $&fold_kept_slow"
echo "tap_err_fast_pct = $&tap_err_fast_pct"
echo "tap_err_slow_pct = $&tap_err_slow_pct"
.endc
.end
