* Real load of the strings: the four folders with mid-code trims, the interpolator,
* and the fine and coarse comparators held in reset. Taps and nets as in core.

rtrimhi vdd trimhi 1k
rtrimlo 0 trimlo 1k

xfold0 p0 p80 p0 p64 p48 p32 p16 n0 n12 n92 n28 n44 n60 n76 fp0 fn0
+ trimhi trimlo trimlo trimlo trimhi trimlo trimlo trimlo trimhi trimlo trimlo trimlo trimhi trimlo trimlo trimlo trimlo speed trimlo nt nu nl vdd 0 fold
xfold1 p0 p84 p4 p68 p52 p36 p20 n0 n8 n88 n24 n40 n56 n72 fp1 fn1
+ trimhi trimlo trimlo trimlo trimhi trimlo trimlo trimlo trimhi trimlo trimlo trimlo trimhi trimlo trimlo trimlo trimlo speed trimlo nt nu nl vdd 0 fold
xfold2 p0 p88 p8 p72 p56 p40 p24 n0 n4 n84 n20 n36 n52 n68 fp2 fn2
+ trimhi trimlo trimlo trimlo trimhi trimlo trimlo trimlo trimhi trimlo trimlo trimlo trimhi trimlo trimlo trimlo trimlo speed trimlo nt nu nl vdd 0 fold
xfold3 p0 p92 p12 p76 p60 p44 p28 n0 n0 n80 n16 n32 n48 n64 fp3 fn3
+ trimhi trimlo trimlo trimlo trimhi trimlo trimlo trimlo trimhi trimlo trimlo trimlo trimhi trimlo trimlo trimlo trimlo speed trimlo nt nu nl vdd 0 fold

xinterp fn3 fp3 fn2 fp2 fn1 fp1 fn0 fp0
+ y31 y30 y29 y28 y27 y26 y25 y24 y23 y22 y21 y20 y19 y18 y17 y16 y15 y14 y13 y12 y11 y10 y9 y8 y7 y6 y5 y4 y3 y2 y1 y0 speed vdd 0 interp

xfine0 y0 y1 trimlo trimhi trimlo trimlo trimlo trimlo fine0 fineb0 vdd 0 comp
xfine1 y2 y3 trimlo trimhi trimlo trimlo trimlo trimlo fine1 fineb1 vdd 0 comp
xfine2 y4 y5 trimlo trimhi trimlo trimlo trimlo trimlo fine2 fineb2 vdd 0 comp
xfine3 y6 y7 trimlo trimhi trimlo trimlo trimlo trimlo fine3 fineb3 vdd 0 comp
xfine4 y8 y9 trimlo trimhi trimlo trimlo trimlo trimlo fine4 fineb4 vdd 0 comp
xfine5 y10 y11 trimlo trimhi trimlo trimlo trimlo trimlo fine5 fineb5 vdd 0 comp
xfine6 y12 y13 trimlo trimhi trimlo trimlo trimlo trimlo fine6 fineb6 vdd 0 comp
xfine7 y14 y15 trimlo trimhi trimlo trimlo trimlo trimlo fine7 fineb7 vdd 0 comp
xfine8 y16 y17 trimlo trimhi trimlo trimlo trimlo trimlo fine8 fineb8 vdd 0 comp
xfine9 y18 y19 trimlo trimhi trimlo trimlo trimlo trimlo fine9 fineb9 vdd 0 comp
xfine10 y20 y21 trimlo trimhi trimlo trimlo trimlo trimlo fine10 fineb10 vdd 0 comp
xfine11 y22 y23 trimlo trimhi trimlo trimlo trimlo trimlo fine11 fineb11 vdd 0 comp
xfine12 y24 y25 trimlo trimhi trimlo trimlo trimlo trimlo fine12 fineb12 vdd 0 comp
xfine13 y26 y27 trimlo trimhi trimlo trimlo trimlo trimlo fine13 fineb13 vdd 0 comp
xfine14 y28 y29 trimlo trimhi trimlo trimlo trimlo trimlo fine14 fineb14 vdd 0 comp
xfine15 y30 y31 trimlo trimhi trimlo trimlo trimlo trimlo fine15 fineb15 vdd 0 comp

xcoarse0 p30 n62 trimlo trimhi trimlo trimlo trimlo trimlo coarse0 coarseb0 vdd 0 comp
xcoarse1 p46 n46 trimlo trimhi trimlo trimlo trimlo trimlo coarse1 coarseb1 vdd 0 comp
xcoarse2 p62 n30 trimlo trimhi trimlo trimlo trimlo trimlo coarse2 coarseb2 vdd 0 comp
