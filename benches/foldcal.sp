Trim search on the folding amplifiers, residual and pre-trim spread

.csparam vh = {vdd}

Vdd vdd 0 {vdd}

* input at the strings
* The strings are ideal resistor chains of 68 half-LSB segments, each carrying 450 uA from
* OP and ON, so that tap i sits i x 6.25 mV below the top (P0 = OP, N0 = ON).
Vcm cm 0 1.05
Vin vin 0 0
EOP p0 cm vin 0 0.5
EON n0 cm vin 0 -0.5
Rp1 p0 p1 13.8889
Rp2 p1 p2 13.8889
Rp3 p2 p3 13.8889
Rp4 p3 p4 13.8889
Rp5 p4 p5 13.8889
Rp6 p5 p6 13.8889
Rp7 p6 p7 13.8889
Rp8 p7 p8 13.8889
Rp9 p8 p9 13.8889
Rp10 p9 p10 13.8889
Rp11 p10 p11 13.8889
Rp12 p11 p12 13.8889
Rp13 p12 p13 13.8889
Rp14 p13 p14 13.8889
Rp15 p14 p15 13.8889
Rp16 p15 p16 13.8889
Rp17 p16 p17 13.8889
Rp18 p17 p18 13.8889
Rp19 p18 p19 13.8889
Rp20 p19 p20 13.8889
Rp21 p20 p21 13.8889
Rp22 p21 p22 13.8889
Rp23 p22 p23 13.8889
Rp24 p23 p24 13.8889
Rp25 p24 p25 13.8889
Rp26 p25 p26 13.8889
Rp27 p26 p27 13.8889
Rp28 p27 p28 13.8889
Rp29 p28 p29 13.8889
Rp30 p29 p30 13.8889
Rp31 p30 p31 13.8889
Rp32 p31 p32 13.8889
Rp33 p32 p33 13.8889
Rp34 p33 p34 13.8889
Rp35 p34 p35 13.8889
Rp36 p35 p36 13.8889
Rp37 p36 p37 13.8889
Rp38 p37 p38 13.8889
Rp39 p38 p39 13.8889
Rp40 p39 p40 13.8889
Rp41 p40 p41 13.8889
Rp42 p41 p42 13.8889
Rp43 p42 p43 13.8889
Rp44 p43 p44 13.8889
Rp45 p44 p45 13.8889
Rp46 p45 p46 13.8889
Rp47 p46 p47 13.8889
Rp48 p47 p48 13.8889
Rp49 p48 p49 13.8889
Rp50 p49 p50 13.8889
Rp51 p50 p51 13.8889
Rp52 p51 p52 13.8889
Rp53 p52 p53 13.8889
Rp54 p53 p54 13.8889
Rp55 p54 p55 13.8889
Rp56 p55 p56 13.8889
Rp57 p56 p57 13.8889
Rp58 p57 p58 13.8889
Rp59 p58 p59 13.8889
Rp60 p59 p60 13.8889
Rp61 p60 p61 13.8889
Rp62 p61 p62 13.8889
Rp63 p62 p63 13.8889
Rp64 p63 p64 13.8889
Rp65 p64 p65 13.8889
Rp66 p65 p66 13.8889
Rp67 p66 p67 13.8889
Rp68 p67 p68 13.8889
Ip p68 0 450u
Rn1 n0 n1 13.8889
Rn2 n1 n2 13.8889
Rn3 n2 n3 13.8889
Rn4 n3 n4 13.8889
Rn5 n4 n5 13.8889
Rn6 n5 n6 13.8889
Rn7 n6 n7 13.8889
Rn8 n7 n8 13.8889
Rn9 n8 n9 13.8889
Rn10 n9 n10 13.8889
Rn11 n10 n11 13.8889
Rn12 n11 n12 13.8889
Rn13 n12 n13 13.8889
Rn14 n13 n14 13.8889
Rn15 n14 n15 13.8889
Rn16 n15 n16 13.8889
Rn17 n16 n17 13.8889
Rn18 n17 n18 13.8889
Rn19 n18 n19 13.8889
Rn20 n19 n20 13.8889
Rn21 n20 n21 13.8889
Rn22 n21 n22 13.8889
Rn23 n22 n23 13.8889
Rn24 n23 n24 13.8889
Rn25 n24 n25 13.8889
Rn26 n25 n26 13.8889
Rn27 n26 n27 13.8889
Rn28 n27 n28 13.8889
Rn29 n28 n29 13.8889
Rn30 n29 n30 13.8889
Rn31 n30 n31 13.8889
Rn32 n31 n32 13.8889
Rn33 n32 n33 13.8889
Rn34 n33 n34 13.8889
Rn35 n34 n35 13.8889
Rn36 n35 n36 13.8889
Rn37 n36 n37 13.8889
Rn38 n37 n38 13.8889
Rn39 n38 n39 13.8889
Rn40 n39 n40 13.8889
Rn41 n40 n41 13.8889
Rn42 n41 n42 13.8889
Rn43 n42 n43 13.8889
Rn44 n43 n44 13.8889
Rn45 n44 n45 13.8889
Rn46 n45 n46 13.8889
Rn47 n46 n47 13.8889
Rn48 n47 n48 13.8889
Rn49 n48 n49 13.8889
Rn50 n49 n50 13.8889
Rn51 n50 n51 13.8889
Rn52 n51 n52 13.8889
Rn53 n52 n53 13.8889
Rn54 n53 n54 13.8889
Rn55 n54 n55 13.8889
Rn56 n55 n56 13.8889
Rn57 n56 n57 13.8889
Rn58 n57 n58 13.8889
Rn59 n58 n59 13.8889
Rn60 n59 n60 13.8889
Rn61 n60 n61 13.8889
Rn62 n61 n62 13.8889
Rn63 n62 n63 13.8889
Rn64 n63 n64 13.8889
Rn65 n64 n65 13.8889
Rn66 n65 n66 13.8889
Rn67 n66 n67 13.8889
Rn68 n67 n68 13.8889
In n68 0 450u

* bias lines
* NU comes from the span over a poly resistor of the same kind as R_s, as in the bias cell,
* so that the trim step I_u R_s tracks the resistor corner.
Int vdd nt 5u
XNT nt nt 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vspan span 0 0.4
Vsense span sense 0
XRREF sense 0 sky130_fd_pr__res_generic_po W=1 L=100
Fnu vdd nu Vsense 0.012766
XNU nu nu 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Inl nl 0 5u
XNL nl nl vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* static controls
Vspeed speedin 0 {vdd}
Rspeed speedin speed 1k
Vdec decin 0 0
Rdec decin dec 1k
* trim bits, source vB_cN drives bit B of crossing N
V3c0 t3c0 0 0
R3c0 t3c0 b3c0 1k
V2c0 t2c0 0 0
R2c0 t2c0 b2c0 1k
V1c0 t1c0 0 0
R1c0 t1c0 b1c0 1k
V0c0 t0c0 0 0
R0c0 t0c0 b0c0 1k
V3c1 t3c1 0 0
R3c1 t3c1 b3c1 1k
V2c1 t2c1 0 0
R2c1 t2c1 b2c1 1k
V1c1 t1c1 0 0
R1c1 t1c1 b1c1 1k
V0c1 t0c1 0 0
R0c1 t0c1 b0c1 1k
V3c2 t3c2 0 0
R3c2 t3c2 b3c2 1k
V2c2 t2c2 0 0
R2c2 t2c2 b2c2 1k
V1c2 t1c2 0 0
R1c2 t1c2 b1c2 1k
V0c2 t0c2 0 0
R0c2 t0c2 b0c2 1k
V3c3 t3c3 0 0
R3c3 t3c3 b3c3 1k
V2c3 t2c3 0 0
R2c3 t2c3 b2c3 1k
V1c3 t1c3 0 0
R1c3 t1c3 b1c3 1k
V0c3 t0c3 0 0
R0c3 t0c3 b0c3 1k
V3c4 t3c4 0 0
R3c4 t3c4 b3c4 1k
V2c4 t2c4 0 0
R2c4 t2c4 b2c4 1k
V1c4 t1c4 0 0
R1c4 t1c4 b1c4 1k
V0c4 t0c4 0 0
R0c4 t0c4 b0c4 1k
V3c5 t3c5 0 0
R3c5 t3c5 b3c5 1k
V2c5 t2c5 0 0
R2c5 t2c5 b2c5 1k
V1c5 t1c5 0 0
R1c5 t1c5 b1c5 1k
V0c5 t0c5 0 0
R0c5 t0c5 b0c5 1k
V3c6 t3c6 0 0
R3c6 t3c6 b3c6 1k
V2c6 t2c6 0 0
R2c6 t2c6 b2c6 1k
V1c6 t1c6 0 0
R1c6 t1c6 b1c6 1k
V0c6 t0c6 0 0
R0c6 t0c6 b0c6 1k
V3c7 t3c7 0 0
R3c7 t3c7 b3c7 1k
V2c7 t2c7 0 0
R2c7 t2c7 b2c7 1k
V1c7 t1c7 0 0
R1c7 t1c7 b1c7 1k
V0c7 t0c7 0 0
R0c7 t0c7 b0c7 1k
V3c8 t3c8 0 0
R3c8 t3c8 b3c8 1k
V2c8 t2c8 0 0
R2c8 t2c8 b2c8 1k
V1c8 t1c8 0 0
R1c8 t1c8 b1c8 1k
V0c8 t0c8 0 0
R0c8 t0c8 b0c8 1k
V3c9 t3c9 0 0
R3c9 t3c9 b3c9 1k
V2c9 t2c9 0 0
R2c9 t2c9 b2c9 1k
V1c9 t1c9 0 0
R1c9 t1c9 b1c9 1k
V0c9 t0c9 0 0
R0c9 t0c9 b0c9 1k
V3c10 t3c10 0 0
R3c10 t3c10 b3c10 1k
V2c10 t2c10 0 0
R2c10 t2c10 b2c10 1k
V1c10 t1c10 0 0
R1c10 t1c10 b1c10 1k
V0c10 t0c10 0 0
R0c10 t0c10 b0c10 1k
V3c11 t3c11 0 0
R3c11 t3c11 b3c11 1k
V2c11 t2c11 0 0
R2c11 t2c11 b2c11 1k
V1c11 t1c11 0 0
R1c11 t1c11 b1c11 1k
V0c11 t0c11 0 0
R0c11 t0c11 b0c11 1k
V3c12 t3c12 0 0
R3c12 t3c12 b3c12 1k
V2c12 t2c12 0 0
R2c12 t2c12 b2c12 1k
V1c12 t1c12 0 0
R1c12 t1c12 b1c12 1k
V0c12 t0c12 0 0
R0c12 t0c12 b0c12 1k
V3c13 t3c13 0 0
R3c13 t3c13 b3c13 1k
V2c13 t2c13 0 0
R2c13 t2c13 b2c13 1k
V1c13 t1c13 0 0
R1c13 t1c13 b1c13 1k
V0c13 t0c13 0 0
R0c13 t0c13 b0c13 1k
V3c14 t3c14 0 0
R3c14 t3c14 b3c14 1k
V2c14 t2c14 0 0
R2c14 t2c14 b2c14 1k
V1c14 t1c14 0 0
R1c14 t1c14 b1c14 1k
V0c14 t0c14 0 0
R0c14 t0c14 b0c14 1k
V3c15 t3c15 0 0
R3c15 t3c15 b3c15 1k
V2c15 t2c15 0 0
R2c15 t2c15 b2c15 1k
V1c15 t1c15 0 0
R1c15 t1c15 b1c15 1k
V0c15 t0c15 0 0
R0c15 t0c15 b0c15 1k

* folders
XF0 p68 p52 p36 p20 p4 n0 n16 n32 n48 n64 f0 f1
+ b3c12 b2c12 b1c12 b0c12 b3c8 b2c8 b1c8 b0c8 b3c4 b2c4 b1c4 b0c4 b3c0 b2c0 b1c0 b0c0
+ dec speed nt nu nl vdd 0 fold
XF1 p54 p56 p40 p24 p8 p14 n12 n28 n44 n60 f2 f3
+ b3c13 b2c13 b1c13 b0c13 b3c9 b2c9 b1c9 b0c9 b3c5 b2c5 b1c5 b0c5 b3c1 b2c1 b1c1 b0c1
+ dec speed nt nu nl vdd 0 fold
XF2 n54 p60 p44 p28 p12 n14 n8 n24 n40 n56 f4 f5
+ b3c14 b2c14 b1c14 b0c14 b3c10 b2c10 b1c10 b0c10 b3c6 b2c6 b1c6 b0c6 b3c2 b2c2 b1c2 b0c2
+ dec speed nt nu nl vdd 0 fold
XF3 n68 p64 p48 p32 p16 p0 n4 n20 n36 n52 f6 f7
+ b3c15 b2c15 b1c15 b0c15 b3c11 b2c11 b1c11 b0c11 b3c7 b2c7 b1c7 b0c7 b3c3 b2c3 b1c3 b0c3
+ dec speed nt nu nl vdd 0 fold

* interpolator and comparator inputs
XI f7 f6 f5 f4 f3 f2 f1 f0
+ y31 y30 y29 y28 y27 y26 y25 y24 y23 y22 y21 y20 y19 y18 y17 y16
+ y15 y14 y13 y12 y11 y10 y9 y8 y7 y6 y5 y4 y3 y2 y1 y0 vdd 0 interp
XL31 0 y31 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XL30 0 y30 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XL29 0 y29 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XL28 0 y28 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XL27 0 y27 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XL26 0 y26 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XL25 0 y25 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XL24 0 y24 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XL23 0 y23 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XL22 0 y22 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XL21 0 y21 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XL20 0 y20 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XL19 0 y19 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XL18 0 y18 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XL17 0 y17 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XL16 0 y16 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XL15 0 y15 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XL14 0 y14 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XL13 0 y13 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XL12 0 y12 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XL11 0 y11 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XL10 0 y10 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XL9 0 y9 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XL8 0 y8 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XL7 0 y7 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XL6 0 y6 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XL5 0 y5 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XL4 0 y4 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XL3 0 y3 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XL2 0 y2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XL1 0 y1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XL0 0 y0 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

.control
set num_threads=1
save v(y4) v(y5) v(y12) v(y13) v(y20) v(y21) v(y28) v(y29)
let x = 0
let d = 0
let d1 = 0
let slope = 0
let code = 8
let weight = 8
let dd = 0
let v8 = vector(16)
let v7 = vector(16)
let final = vector(16)
let codes = vector(16)
let slopes = vector(16)

* reset: every trim at 1000, DEC low, fast mode
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter v3c$n dc = $&vh
end

* The folder output is straight within a few mV of a crossing, so each crossing is
* found from two operating points (codes 8) and later ones from one point and the
* slope found here.
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let f = $n - 4*floor($n/4)
    let j = floor($n/4)
    let sg = 1 - 2*(j - 2*floor(j/2))
    let tap = ($n*4 + 2 - 32)*12.5m
    let yi = 4 + 8*f
    set yp = "$&yi"
    let yi = 5 + 8*f
    set yn = "$&yi"
    let x = tap - 2m
    alter vin dc = $&x
    op
    let d1 = sg*(v(y$yp) - v(y$yn))
    destroy
    let x = tap + 2m
    alter vin dc = $&x
    op
    let d = sg*(v(y$yp) - v(y$yn))
    destroy
    let slope = (d - d1)/4m
    let slopes[$n] = slope
    let v8[$n] = x - d/slope

    let code = 7
let bit = vh*(floor(code/8) - 2*floor(code/16))
alter v3c$n dc = $&bit
let bit = vh*(floor(code/4) - 2*floor(code/8))
alter v2c$n dc = $&bit
let bit = vh*(floor(code/2) - 2*floor(code/4))
alter v1c$n dc = $&bit
let bit = vh*(floor(code/1) - 2*floor(code/2))
alter v0c$n dc = $&bit
    let x = v8[$n] - 2.3m
    alter vin dc = $&x
    op
    let d = sg*(v(y$yp) - v(y$yn))
    destroy
    let v7[$n] = x - d/slope
    let code = 8
let bit = vh*(floor(code/8) - 2*floor(code/16))
alter v3c$n dc = $&bit
let bit = vh*(floor(code/4) - 2*floor(code/8))
alter v2c$n dc = $&bit
let bit = vh*(floor(code/2) - 2*floor(code/4))
alter v1c$n dc = $&bit
let bit = vh*(floor(code/1) - 2*floor(code/2))
alter v0c$n dc = $&bit
end

* four decisions a crossing, MSB first, DEC high, input at the tap
* A positive output (rising sense) at the tap puts the crossing below the tap, so that bit stays set.
alter vdec dc = $&vh
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let f = $n - 4*floor($n/4)
    let j = floor($n/4)
    let sg = 1 - 2*(j - 2*floor(j/2))
    let tap = ($n*4 + 2 - 32)*12.5m
    let yi = 4 + 8*f
    set yp = "$&yi"
    let yi = 5 + 8*f
    set yn = "$&yi"
    alter vin dc = $&tap
    let code = 8
    let weight = 8
    while weight > 0.75
let bit = vh*(floor(code/8) - 2*floor(code/16))
alter v3c$n dc = $&bit
let bit = vh*(floor(code/4) - 2*floor(code/8))
alter v2c$n dc = $&bit
let bit = vh*(floor(code/2) - 2*floor(code/4))
alter v1c$n dc = $&bit
let bit = vh*(floor(code/1) - 2*floor(code/2))
alter v0c$n dc = $&bit
      op
      let dd = sg*(v(y$yp) - v(y$yn))
      destroy
      if dd < 0
        let code = code - weight
      end
      let weight = weight/2
      if weight > 0.75
        let code = code + weight
      end
    end
let bit = vh*(floor(code/8) - 2*floor(code/16))
alter v3c$n dc = $&bit
let bit = vh*(floor(code/4) - 2*floor(code/8))
alter v2c$n dc = $&bit
let bit = vh*(floor(code/2) - 2*floor(code/4))
alter v1c$n dc = $&bit
let bit = vh*(floor(code/1) - 2*floor(code/2))
alter v0c$n dc = $&bit
    let codes[$n] = code
end
alter vdec dc = 0

* trimmed crossings, DEC low, one point each against the slope found at code 8
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let f = $n - 4*floor($n/4)
    let j = floor($n/4)
    let sg = 1 - 2*(j - 2*floor(j/2))
    let tap = ($n*4 + 2 - 32)*12.5m
    let yi = 4 + 8*f
    set yp = "$&yi"
    let yi = 5 + 8*f
    set yn = "$&yi"
    alter vin dc = $&tap
    op
    let d = sg*(v(y$yp) - v(y$yn))
    destroy
    let final[$n] = tap - d/slopes[$n]
end

* figures
let taps = (vector(16)*4 + 2 - 32)*12.5m
let residual = 1e3*vecmax(abs(final - taps))
let pretrim = 1e3*vecmax(abs((v7 + v8)/2 - taps))
print codes
let errors = 1e3*(final - taps)
print errors
if vecmin(slopes) < 0.2
  echo "a folder slope is too small to find its crossing"
  let residual = 99
  let pretrim = 99
end
echo "residual_mv = $&residual"
echo "pretrim_mv = $&pretrim"
.endc

.end
