* Calibration ladder, 64 equal segments from VREFN up to VREFP
.subckt ladder VREFP VREFN TP15 TP14 TP13 TP12 TP11 TP10 TP9 TP8 TP7 TP6 TP5 TP4 TP3 TP2 TP1 TP0 VDD VSS

* segments
* 2.4/1 um, about 20 ohm. A tap must recharge a 0.5 pF hold plate from the held mean
* within the 2.75 ns track, so the mid-ladder source resistance (16 segments) stays
* near 300 ohm. The references carry about 0.3 mA for it.
XR1 VREFN t1 sky130_fd_pr__res_generic_po W=2.4 L=1
XR2 t1 TP0 sky130_fd_pr__res_generic_po W=2.4 L=1
XR3 TP0 t3 sky130_fd_pr__res_generic_po W=2.4 L=1
XR4 t3 t4 sky130_fd_pr__res_generic_po W=2.4 L=1
XR5 t4 t5 sky130_fd_pr__res_generic_po W=2.4 L=1
XR6 t5 TP1 sky130_fd_pr__res_generic_po W=2.4 L=1
XR7 TP1 t7 sky130_fd_pr__res_generic_po W=2.4 L=1
XR8 t7 t8 sky130_fd_pr__res_generic_po W=2.4 L=1
XR9 t8 t9 sky130_fd_pr__res_generic_po W=2.4 L=1
XR10 t9 TP2 sky130_fd_pr__res_generic_po W=2.4 L=1
XR11 TP2 t11 sky130_fd_pr__res_generic_po W=2.4 L=1
XR12 t11 t12 sky130_fd_pr__res_generic_po W=2.4 L=1
XR13 t12 t13 sky130_fd_pr__res_generic_po W=2.4 L=1
XR14 t13 TP3 sky130_fd_pr__res_generic_po W=2.4 L=1
XR15 TP3 t15 sky130_fd_pr__res_generic_po W=2.4 L=1
XR16 t15 t16 sky130_fd_pr__res_generic_po W=2.4 L=1
XR17 t16 t17 sky130_fd_pr__res_generic_po W=2.4 L=1
XR18 t17 TP4 sky130_fd_pr__res_generic_po W=2.4 L=1
XR19 TP4 t19 sky130_fd_pr__res_generic_po W=2.4 L=1
XR20 t19 t20 sky130_fd_pr__res_generic_po W=2.4 L=1
XR21 t20 t21 sky130_fd_pr__res_generic_po W=2.4 L=1
XR22 t21 TP5 sky130_fd_pr__res_generic_po W=2.4 L=1
XR23 TP5 t23 sky130_fd_pr__res_generic_po W=2.4 L=1
XR24 t23 t24 sky130_fd_pr__res_generic_po W=2.4 L=1
XR25 t24 t25 sky130_fd_pr__res_generic_po W=2.4 L=1
XR26 t25 TP6 sky130_fd_pr__res_generic_po W=2.4 L=1
XR27 TP6 t27 sky130_fd_pr__res_generic_po W=2.4 L=1
XR28 t27 t28 sky130_fd_pr__res_generic_po W=2.4 L=1
XR29 t28 t29 sky130_fd_pr__res_generic_po W=2.4 L=1
XR30 t29 TP7 sky130_fd_pr__res_generic_po W=2.4 L=1
XR31 TP7 t31 sky130_fd_pr__res_generic_po W=2.4 L=1
XR32 t31 t32 sky130_fd_pr__res_generic_po W=2.4 L=1
XR33 t32 t33 sky130_fd_pr__res_generic_po W=2.4 L=1
XR34 t33 TP8 sky130_fd_pr__res_generic_po W=2.4 L=1
XR35 TP8 t35 sky130_fd_pr__res_generic_po W=2.4 L=1
XR36 t35 t36 sky130_fd_pr__res_generic_po W=2.4 L=1
XR37 t36 t37 sky130_fd_pr__res_generic_po W=2.4 L=1
XR38 t37 TP9 sky130_fd_pr__res_generic_po W=2.4 L=1
XR39 TP9 t39 sky130_fd_pr__res_generic_po W=2.4 L=1
XR40 t39 t40 sky130_fd_pr__res_generic_po W=2.4 L=1
XR41 t40 t41 sky130_fd_pr__res_generic_po W=2.4 L=1
XR42 t41 TP10 sky130_fd_pr__res_generic_po W=2.4 L=1
XR43 TP10 t43 sky130_fd_pr__res_generic_po W=2.4 L=1
XR44 t43 t44 sky130_fd_pr__res_generic_po W=2.4 L=1
XR45 t44 t45 sky130_fd_pr__res_generic_po W=2.4 L=1
XR46 t45 TP11 sky130_fd_pr__res_generic_po W=2.4 L=1
XR47 TP11 t47 sky130_fd_pr__res_generic_po W=2.4 L=1
XR48 t47 t48 sky130_fd_pr__res_generic_po W=2.4 L=1
XR49 t48 t49 sky130_fd_pr__res_generic_po W=2.4 L=1
XR50 t49 TP12 sky130_fd_pr__res_generic_po W=2.4 L=1
XR51 TP12 t51 sky130_fd_pr__res_generic_po W=2.4 L=1
XR52 t51 t52 sky130_fd_pr__res_generic_po W=2.4 L=1
XR53 t52 t53 sky130_fd_pr__res_generic_po W=2.4 L=1
XR54 t53 TP13 sky130_fd_pr__res_generic_po W=2.4 L=1
XR55 TP13 t55 sky130_fd_pr__res_generic_po W=2.4 L=1
XR56 t55 t56 sky130_fd_pr__res_generic_po W=2.4 L=1
XR57 t56 t57 sky130_fd_pr__res_generic_po W=2.4 L=1
XR58 t57 TP14 sky130_fd_pr__res_generic_po W=2.4 L=1
XR59 TP14 t59 sky130_fd_pr__res_generic_po W=2.4 L=1
XR60 t59 t60 sky130_fd_pr__res_generic_po W=2.4 L=1
XR61 t60 t61 sky130_fd_pr__res_generic_po W=2.4 L=1
XR62 t61 TP15 sky130_fd_pr__res_generic_po W=2.4 L=1
XR63 TP15 t63 sky130_fd_pr__res_generic_po W=2.4 L=1
XR64 t63 VREFP sky130_fd_pr__res_generic_po W=2.4 L=1

* wire loads of the taps routed to the mux
cwtp0 TP0 VSS 20f
cwtp1 TP1 VSS 20f
cwtp2 TP2 VSS 20f
cwtp3 TP3 VSS 20f
cwtp4 TP4 VSS 20f
cwtp5 TP5 VSS 20f
cwtp6 TP6 VSS 20f
cwtp7 TP7 VSS 20f
cwtp8 TP8 VSS 20f
cwtp9 TP9 VSS 20f
cwtp10 TP10 VSS 20f
cwtp11 TP11 VSS 20f
cwtp12 TP12 VSS 20f
cwtp13 TP13 VSS 20f
cwtp14 TP14 VSS 20f
cwtp15 TP15 VSS 20f
.ends ladder
