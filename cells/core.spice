* Converter core: every analog block, without the controller

.subckt core INP INN VREFP VREFN IBIAS SPEED CLK CAL SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 DEC CALC
+ TRIM63 TRIM62 TRIM61 TRIM60 TRIM59 TRIM58 TRIM57 TRIM56 TRIM55 TRIM54 TRIM53 TRIM52 TRIM51 TRIM50 TRIM49 TRIM48 TRIM47 TRIM46 TRIM45 TRIM44 TRIM43 TRIM42 TRIM41 TRIM40 TRIM39 TRIM38 TRIM37 TRIM36 TRIM35 TRIM34 TRIM33 TRIM32 TRIM31 TRIM30 TRIM29 TRIM28 TRIM27 TRIM26 TRIM25 TRIM24 TRIM23 TRIM22 TRIM21 TRIM20 TRIM19 TRIM18 TRIM17 TRIM16 TRIM15 TRIM14 TRIM13 TRIM12 TRIM11 TRIM10 TRIM9 TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CTRIM63 CTRIM62 CTRIM61 CTRIM60 CTRIM59 CTRIM58 CTRIM57 CTRIM56 CTRIM55 CTRIM54 CTRIM53 CTRIM52 CTRIM51 CTRIM50 CTRIM49 CTRIM48 CTRIM47 CTRIM46 CTRIM45 CTRIM44 CTRIM43 CTRIM42 CTRIM41 CTRIM40 CTRIM39 CTRIM38 CTRIM37 CTRIM36 CTRIM35 CTRIM34 CTRIM33 CTRIM32 CTRIM31 CTRIM30 CTRIM29 CTRIM28 CTRIM27 CTRIM26 CTRIM25 CTRIM24 CTRIM23 CTRIM22 CTRIM21 CTRIM20 CTRIM19 CTRIM18 CTRIM17 CTRIM16 CTRIM15 CTRIM14 CTRIM13 CTRIM12 CTRIM11 CTRIM10 CTRIM9 CTRIM8 CTRIM7 CTRIM6 CTRIM5 CTRIM4 CTRIM3 CTRIM2 CTRIM1 CTRIM0
+ FINE15 FINE14 FINE13 FINE12 FINE11 FINE10 FINE9 FINE8 FINE7 FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 COARSE4 COARSE3 COARSE2 COARSE1 COARSE0 VDD VSS

* references, bias and clocks
Xladder VREFP VREFN TP15 TP14 TP13 TP12 TP11 TP10 TP9 TP8 TP7 TP6 TP5 TP4 TP3 TP2 TP1 TP0 VDD VSS ladder
Xbias VREFP VREFN IBIAS SPEED NS NC NT NU NL VB LOOP LOOP VDD VSS bias
Xclkgen CLK SPEED CALC TRK TRKE STBF STBC EQ VDD VSS clkgen

* input path; the negative tap of crossing n is TP[15-n]
Xmux INP INN TP15 TP14 TP13 TP12 TP11 TP10 TP9 TP8 TP7 TP6 TP5 TP4 TP3 TP2 TP1 TP0 TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TP15 CAL SEL15 SEL14 SEL13 SEL12 SEL11 SEL10 SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 MP MN VDD VSS mux
Xth MP MN TRK TRKE VB OP ON VDD VSS th
Xshift OP ON P0 P4 P8 P12 P16 P20 P24 P28 P32 P36 P40 P44 P48 P52 P56 P60 P64 P68 P72 P76 P80 P84 P88 P92 P30 P46 P62
+ N0 N4 N8 N12 N16 N20 N24 N28 N32 N36 N40 N44 N48 N52 N56 N60 N64 N68 N72 N76 N80 N84 N88 N92 N30 N46 N62 NS NC SPEED VDD VSS shift

* folders: trimmed pair j of folder f is crossing n = f + 4j at boundary k = 2 + 4n,
* on taps P(k + 14) and N(78 - k); pairs 4 and 5 are the outer dummies one spacing
* beyond, and pair 6 the centring pair on the strings' top taps
Xfold0 P0 P80 P0 P64 P48 P32 P16 N0 N12 N92 N28 N44 N60 N76 FP0 FN0
+ TRIM51 TRIM50 TRIM49 TRIM48 TRIM35 TRIM34 TRIM33 TRIM32 TRIM19 TRIM18 TRIM17 TRIM16 TRIM3 TRIM2 TRIM1 TRIM0 DEC SPEED EQ NT NU NL VDD VSS fold
Xfold1 P0 P84 P4 P68 P52 P36 P20 N0 N8 N88 N24 N40 N56 N72 FP1 FN1
+ TRIM55 TRIM54 TRIM53 TRIM52 TRIM39 TRIM38 TRIM37 TRIM36 TRIM23 TRIM22 TRIM21 TRIM20 TRIM7 TRIM6 TRIM5 TRIM4 DEC SPEED EQ NT NU NL VDD VSS fold
Xfold2 P0 P88 P8 P72 P56 P40 P24 N0 N4 N84 N20 N36 N52 N68 FP2 FN2
+ TRIM59 TRIM58 TRIM57 TRIM56 TRIM43 TRIM42 TRIM41 TRIM40 TRIM27 TRIM26 TRIM25 TRIM24 TRIM11 TRIM10 TRIM9 TRIM8 DEC SPEED EQ NT NU NL VDD VSS fold
Xfold3 P0 P92 P12 P76 P60 P44 P28 N0 N0 N80 N16 N32 N48 N64 FP3 FN3
+ TRIM63 TRIM62 TRIM61 TRIM60 TRIM47 TRIM46 TRIM45 TRIM44 TRIM31 TRIM30 TRIM29 TRIM28 TRIM15 TRIM14 TRIM13 TRIM12 DEC SPEED EQ NT NU NL VDD VSS fold

* interpolation and fine comparators, each with its own trim code from the controller
Xinterp FN3 FP3 FN2 FP2 FN1 FP1 FN0 FP0
+ Y31 Y30 Y29 Y28 Y27 Y26 Y25 Y24 Y23 Y22 Y21 Y20 Y19 Y18 Y17 Y16 Y15 Y14 Y13 Y12 Y11 Y10 Y9 Y8 Y7 Y6 Y5 Y4 Y3 Y2 Y1 Y0 SPEED VDD VSS interp
Xfine0 Y0 Y1 STBF CTRIM3 CTRIM2 CTRIM1 CTRIM0 CALC FINE0 FINEB0 VDD VSS comp
Xfine1 Y2 Y3 STBF CTRIM7 CTRIM6 CTRIM5 CTRIM4 CALC FINE1 FINEB1 VDD VSS comp
Xfine2 Y4 Y5 STBF CTRIM11 CTRIM10 CTRIM9 CTRIM8 CALC FINE2 FINEB2 VDD VSS comp
Xfine3 Y6 Y7 STBF CTRIM15 CTRIM14 CTRIM13 CTRIM12 CALC FINE3 FINEB3 VDD VSS comp
Xfine4 Y8 Y9 STBF CTRIM19 CTRIM18 CTRIM17 CTRIM16 CALC FINE4 FINEB4 VDD VSS comp
Xfine5 Y10 Y11 STBF CTRIM23 CTRIM22 CTRIM21 CTRIM20 CALC FINE5 FINEB5 VDD VSS comp
Xfine6 Y12 Y13 STBF CTRIM27 CTRIM26 CTRIM25 CTRIM24 CALC FINE6 FINEB6 VDD VSS comp
Xfine7 Y14 Y15 STBF CTRIM31 CTRIM30 CTRIM29 CTRIM28 CALC FINE7 FINEB7 VDD VSS comp
Xfine8 Y16 Y17 STBF CTRIM35 CTRIM34 CTRIM33 CTRIM32 CALC FINE8 FINEB8 VDD VSS comp
Xfine9 Y18 Y19 STBF CTRIM39 CTRIM38 CTRIM37 CTRIM36 CALC FINE9 FINEB9 VDD VSS comp
Xfine10 Y20 Y21 STBF CTRIM43 CTRIM42 CTRIM41 CTRIM40 CALC FINE10 FINEB10 VDD VSS comp
Xfine11 Y22 Y23 STBF CTRIM47 CTRIM46 CTRIM45 CTRIM44 CALC FINE11 FINEB11 VDD VSS comp
Xfine12 Y24 Y25 STBF CTRIM51 CTRIM50 CTRIM49 CTRIM48 CALC FINE12 FINEB12 VDD VSS comp
Xfine13 Y26 Y27 STBF CTRIM55 CTRIM54 CTRIM53 CTRIM52 CALC FINE13 FINEB13 VDD VSS comp
Xfine14 Y28 Y29 STBF CTRIM59 CTRIM58 CTRIM57 CTRIM56 CALC FINE14 FINEB14 VDD VSS comp
Xfine15 Y30 Y31 STBF CTRIM63 CTRIM62 CTRIM61 CTRIM60 CALC FINE15 FINEB15 VDD VSS comp

* coarse comparators on the strings: boundaries 16, 32 and 48, trims held at 1000
Xcoarse0 P30 N62 STBC VDD VSS VSS VSS VSS COARSE0 COARSEB0 VDD VSS comp
Xcoarse1 P46 N46 STBC VDD VSS VSS VSS VSS COARSE1 COARSEB1 VDD VSS comp
Xcoarse2 P62 N30 STBC VDD VSS VSS VSS VSS COARSE2 COARSEB2 VDD VSS comp

* range comparators at boundaries 66 and -2
* Beyond the outer dummies' crossings the fine position repeats, so an input more than
* eight codes past either end would align into the range. These two flag it.
Xcoarse3 P80 N12 STBC VDD VSS VSS VSS VSS COARSE3 COARSEB3 VDD VSS comp
Xcoarse4 P12 N80 STBC VDD VSS VSS VSS VSS COARSE4 COARSEB4 VDD VSS comp

.ends core
