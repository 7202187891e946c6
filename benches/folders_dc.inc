* Bias, strings, folders, interpolator and fine comparators of the core, with bench sources

* The decks step a transient from one DC state to the next instead of running dc sweeps.
* signoff runs ngspice in HSPICE compatibility, where a dc sweep solves every point from
* scratch, and the bias loop then needs true gmin stepping at every point (about 15 s).
* Gear steps of 1 us are long against every time constant, so two of them settle an
* input step of a few millivolts to about a microvolt, where a trapezoidal step would
* ring.
* Device bypass is off: with it the operating point at ss_cold left the string step 7 %
* off and NU still moving. Source stepping finds the operating point in about half the
* iterations of gmin stepping at ss_cold.
* No .ic or .nodeset: ngspice applies them again at every resume, and at ss_cold each
* DC state then cost about 250 Newton iterations instead of 8.
.option method=gear trtol=1e6 bypass=0 gminsteps=0 noopiter
.csparam vh = {vdd}

Vdd vdd 0 {vdd}

* references and bias current
Vrefp vrefp_src 0 1.1
Rrefp vrefp_src vrefp 2
Vrefn vrefn_src 0 0.7
Rrefn vrefn_src vrefn 2
Iibias 0 ibias 10u
Ribias ibias 0 1meg

* held follower gates, VB -+ vin/2
* The hold puts each follower gate at VB plus or minus half the held difference, so
* the bench drives the gates from the bias cell's own VB through the 250 ohm of the
* VB switches. OP and ON then sit where the th followers put them at each corner.
Vin vin 0 0
Egp gp_src vb vin 0 0.5
Egn gn_src vb vin 0 -0.5
Rgp gp_src gate_p 250
Rgn gn_src gate_n 250

* th followers, the same devices as in the th cell, their bodies on the substrate
XMfp vdd gate_p op 0 sky130_fd_pr__nfet_03v3_nvt W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=12 m=12
XMfn vdd gate_n on 0 sky130_fd_pr__nfet_03v3_nvt W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=12 m=12

* static controls
Vspeed speed_src 0 {vdd}
Rspeed speed_src speed 1k
Vdec dec_src 0 0
Rdec dec_src dec 1k
Req eq 0 1k

* time as a node voltage, for stop conditions that set no breakpoint
Vclock clock 0 pwl(0 0 1 1)

* trim bits, vBcN drives bit B of crossing N, every code at 1000
V3c0 t3c0 0 {vdd}
R3c0 t3c0 b3c0 1k
V2c0 t2c0 0 0
R2c0 t2c0 b2c0 1k
V1c0 t1c0 0 0
R1c0 t1c0 b1c0 1k
V0c0 t0c0 0 0
R0c0 t0c0 b0c0 1k
V3c1 t3c1 0 {vdd}
R3c1 t3c1 b3c1 1k
V2c1 t2c1 0 0
R2c1 t2c1 b2c1 1k
V1c1 t1c1 0 0
R1c1 t1c1 b1c1 1k
V0c1 t0c1 0 0
R0c1 t0c1 b0c1 1k
V3c2 t3c2 0 {vdd}
R3c2 t3c2 b3c2 1k
V2c2 t2c2 0 0
R2c2 t2c2 b2c2 1k
V1c2 t1c2 0 0
R1c2 t1c2 b1c2 1k
V0c2 t0c2 0 0
R0c2 t0c2 b0c2 1k
V3c3 t3c3 0 {vdd}
R3c3 t3c3 b3c3 1k
V2c3 t2c3 0 0
R2c3 t2c3 b2c3 1k
V1c3 t1c3 0 0
R1c3 t1c3 b1c3 1k
V0c3 t0c3 0 0
R0c3 t0c3 b0c3 1k
V3c4 t3c4 0 {vdd}
R3c4 t3c4 b3c4 1k
V2c4 t2c4 0 0
R2c4 t2c4 b2c4 1k
V1c4 t1c4 0 0
R1c4 t1c4 b1c4 1k
V0c4 t0c4 0 0
R0c4 t0c4 b0c4 1k
V3c5 t3c5 0 {vdd}
R3c5 t3c5 b3c5 1k
V2c5 t2c5 0 0
R2c5 t2c5 b2c5 1k
V1c5 t1c5 0 0
R1c5 t1c5 b1c5 1k
V0c5 t0c5 0 0
R0c5 t0c5 b0c5 1k
V3c6 t3c6 0 {vdd}
R3c6 t3c6 b3c6 1k
V2c6 t2c6 0 0
R2c6 t2c6 b2c6 1k
V1c6 t1c6 0 0
R1c6 t1c6 b1c6 1k
V0c6 t0c6 0 0
R0c6 t0c6 b0c6 1k
V3c7 t3c7 0 {vdd}
R3c7 t3c7 b3c7 1k
V2c7 t2c7 0 0
R2c7 t2c7 b2c7 1k
V1c7 t1c7 0 0
R1c7 t1c7 b1c7 1k
V0c7 t0c7 0 0
R0c7 t0c7 b0c7 1k
V3c8 t3c8 0 {vdd}
R3c8 t3c8 b3c8 1k
V2c8 t2c8 0 0
R2c8 t2c8 b2c8 1k
V1c8 t1c8 0 0
R1c8 t1c8 b1c8 1k
V0c8 t0c8 0 0
R0c8 t0c8 b0c8 1k
V3c9 t3c9 0 {vdd}
R3c9 t3c9 b3c9 1k
V2c9 t2c9 0 0
R2c9 t2c9 b2c9 1k
V1c9 t1c9 0 0
R1c9 t1c9 b1c9 1k
V0c9 t0c9 0 0
R0c9 t0c9 b0c9 1k
V3c10 t3c10 0 {vdd}
R3c10 t3c10 b3c10 1k
V2c10 t2c10 0 0
R2c10 t2c10 b2c10 1k
V1c10 t1c10 0 0
R1c10 t1c10 b1c10 1k
V0c10 t0c10 0 0
R0c10 t0c10 b0c10 1k
V3c11 t3c11 0 {vdd}
R3c11 t3c11 b3c11 1k
V2c11 t2c11 0 0
R2c11 t2c11 b2c11 1k
V1c11 t1c11 0 0
R1c11 t1c11 b1c11 1k
V0c11 t0c11 0 0
R0c11 t0c11 b0c11 1k
V3c12 t3c12 0 {vdd}
R3c12 t3c12 b3c12 1k
V2c12 t2c12 0 0
R2c12 t2c12 b2c12 1k
V1c12 t1c12 0 0
R1c12 t1c12 b1c12 1k
V0c12 t0c12 0 0
R0c12 t0c12 b0c12 1k
V3c13 t3c13 0 {vdd}
R3c13 t3c13 b3c13 1k
V2c13 t2c13 0 0
R2c13 t2c13 b2c13 1k
V1c13 t1c13 0 0
R1c13 t1c13 b1c13 1k
V0c13 t0c13 0 0
R0c13 t0c13 b0c13 1k
V3c14 t3c14 0 {vdd}
R3c14 t3c14 b3c14 1k
V2c14 t2c14 0 0
R2c14 t2c14 b2c14 1k
V1c14 t1c14 0 0
R1c14 t1c14 b1c14 1k
V0c14 t0c14 0 0
R0c14 t0c14 b0c14 1k
V3c15 t3c15 0 {vdd}
R3c15 t3c15 b3c15 1k
V2c15 t2c15 0 0
R2c15 t2c15 b2c15 1k
V1c15 t1c15 0 0
R1c15 t1c15 b1c15 1k
V0c15 t0c15 0 0
R0c15 t0c15 b0c15 1k

Xbias vrefp vrefn ibias speed ns nc nt nu nl vb loop loop vdd 0 bias

* I_u and R_s of the fold cell at this corner and mode, for eta
* Copies of sixteen DAC units (64 NU units, so that a sample's draw is small) and of a
* pair's degeneration, with their ends held near a pair's tail level. They load NU with
* gates only.
XUrep du nu 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 mult=64
Vdu du 0 0.25
XRSPrep rsa rsb sky130_fd_pr__res_generic_po W=1 L=4.05
XRSXrep rsb rsc sky130_fd_pr__res_generic_po W=1 L=43.0
XRSNrep rsc rsd sky130_fd_pr__res_generic_po W=1 L=4.05
XSSrep rsb speed rsc 0 sky130_fd_pr__nfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
Vrsa rsa 0 0.26
Vrsd rsd 0 0.25
Xshift op on p0 p4 p8 p12 p16 p20 p24 p28 p32 p36 p40 p44 p48 p52 p56 p60 p64 p68 p72 p76 p80 p84 p88 p92 p30 p46 p62
+ n0 n4 n8 n12 n16 n20 n24 n28 n32 n36 n40 n44 n48 n52 n56 n60 n64 n68 n72 n76 n80 n84 n88 n92 n30 n46 n62 ns nc speed vdd 0 shift

* folders, taps as in the core
Xfold0 p0 p80 p0 p64 p48 p32 p16 n0 n12 n92 n28 n44 n60 n76 fp0 fn0
+ b3c12 b2c12 b1c12 b0c12 b3c8 b2c8 b1c8 b0c8 b3c4 b2c4 b1c4 b0c4 b3c0 b2c0 b1c0 b0c0 dec speed eq nt nu nl vdd 0 fold
Xfold1 p0 p84 p4 p68 p52 p36 p20 n0 n8 n88 n24 n40 n56 n72 fp1 fn1
+ b3c13 b2c13 b1c13 b0c13 b3c9 b2c9 b1c9 b0c9 b3c5 b2c5 b1c5 b0c5 b3c1 b2c1 b1c1 b0c1 dec speed eq nt nu nl vdd 0 fold
Xfold2 p0 p88 p8 p72 p56 p40 p24 n0 n4 n84 n20 n36 n52 n68 fp2 fn2
+ b3c14 b2c14 b1c14 b0c14 b3c10 b2c10 b1c10 b0c10 b3c6 b2c6 b1c6 b0c6 b3c2 b2c2 b1c2 b0c2 dec speed eq nt nu nl vdd 0 fold
Xfold3 p0 p92 p12 p76 p60 p44 p28 n0 n0 n80 n16 n32 n48 n64 fp3 fn3
+ b3c15 b2c15 b1c15 b0c15 b3c11 b2c11 b1c11 b0c11 b3c7 b2c7 b1c7 b0c7 b3c3 b2c3 b1c3 b0c3 dec speed eq nt nu nl vdd 0 fold

* interpolator
* The fine comparators are left out. Their inputs draw no DC current, and with the
* strobes low their sixteen latches held the operating point on a metastable start,
* which at ss_cold converged only through the transient fallback. They were a third
* of the FET instances.
Xinterp fn3 fp3 fn2 fp2 fn1 fp1 fn0 fp0
+ y31 y30 y29 y28 y27 y26 y25 y24 y23 y22 y21 y20 y19 y18 y17 y16 y15 y14 y13 y12 y11 y10 y9 y8 y7 y6 y5 y4 y3 y2 y1 y0 speed vdd 0 interp
