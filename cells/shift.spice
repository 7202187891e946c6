* Level-shift strings below the followers, 92 half-LSB segments each
.subckt shift OP ON P0 P4 P8 P12 P16 P20 P24 P28 P32 P36 P40 P44 P48 P52 P56 P60 P64 P68 P72 P76 P80 P84 P88 P92 P30 P46 P62 N0 N4 N8 N12 N16 N20 N24 N28 N32 N36 N40 N44 N48 N52 N56 N60 N64 N68 N72 N76 N80 N84 N88 N92 N30 N46 N62 NS NC VDD VSS

* OP string
* Each segment is 4/0.75 um of the bias loop's poly (about 9 ohm), so the step follows the
* loop resistor. Tap 0 is the follower source, joined to it by a short metal1 strap.
* The kit has metal1 only as a resistor model, not as a subcircuit.
Rstrapp OP P0 sky130_fd_pr__res_generic_m1 w=1 l=0.5
XRp1 P0 sp1 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp2 sp1 sp2 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp3 sp2 sp3 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp4 sp3 P4 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp5 P4 sp5 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp6 sp5 sp6 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp7 sp6 sp7 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp8 sp7 P8 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp9 P8 sp9 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp10 sp9 sp10 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp11 sp10 sp11 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp12 sp11 P12 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp13 P12 sp13 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp14 sp13 sp14 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp15 sp14 sp15 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp16 sp15 P16 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp17 P16 sp17 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp18 sp17 sp18 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp19 sp18 sp19 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp20 sp19 P20 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp21 P20 sp21 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp22 sp21 sp22 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp23 sp22 sp23 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp24 sp23 P24 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp25 P24 sp25 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp26 sp25 sp26 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp27 sp26 sp27 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp28 sp27 P28 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp29 P28 sp29 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp30 sp29 P30 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp31 P30 sp31 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp32 sp31 P32 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp33 P32 sp33 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp34 sp33 sp34 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp35 sp34 sp35 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp36 sp35 P36 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp37 P36 sp37 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp38 sp37 sp38 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp39 sp38 sp39 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp40 sp39 P40 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp41 P40 sp41 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp42 sp41 sp42 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp43 sp42 sp43 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp44 sp43 P44 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp45 P44 sp45 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp46 sp45 P46 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp47 P46 sp47 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp48 sp47 P48 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp49 P48 sp49 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp50 sp49 sp50 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp51 sp50 sp51 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp52 sp51 P52 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp53 P52 sp53 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp54 sp53 sp54 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp55 sp54 sp55 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp56 sp55 P56 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp57 P56 sp57 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp58 sp57 sp58 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp59 sp58 sp59 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp60 sp59 P60 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp61 P60 sp61 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp62 sp61 P62 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp63 P62 sp63 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp64 sp63 P64 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp65 P64 sp65 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp66 sp65 sp66 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp67 sp66 sp67 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp68 sp67 P68 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp69 P68 sp69 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp70 sp69 sp70 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp71 sp70 sp71 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp72 sp71 P72 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp73 P72 sp73 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp74 sp73 sp74 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp75 sp74 sp75 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp76 sp75 P76 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp77 P76 sp77 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp78 sp77 sp78 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp79 sp78 sp79 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp80 sp79 P80 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp81 P80 sp81 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp82 sp81 sp82 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp83 sp82 sp83 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp84 sp83 P84 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp85 P84 sp85 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp86 sp85 sp86 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp87 sp86 sp87 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp88 sp87 P88 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp89 P88 sp89 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp90 sp89 sp90 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp91 sp90 sp91 sky130_fd_pr__res_generic_po W=4 L=0.75
XRp92 sp91 P92 sky130_fd_pr__res_generic_po W=4 L=0.75
* 24 NS units: 600 uA, the follower's whole current
* 600 uA rather than 450 uA: the strings must settle from the track level within the hold
* The cascode holds the sink's drain, so the string current does not follow OP. Without
* it the two strings' steps part by 1.5 % over the input range, a gain error of a third
* of an LSB at the end crossings. The loop sinks in the bias cell are cascoded alike.
* 5/0.5 units: about 0.1 V of overdrive, the bottom tap stays above 0.35 V at ss_cold
XMcasp P92 NC sinkp VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=24 m=24
XMsinkp sinkp NS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=24 m=24

* ON string
Rstrapn ON N0 sky130_fd_pr__res_generic_m1 w=1 l=0.5
XRn1 N0 sn1 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn2 sn1 sn2 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn3 sn2 sn3 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn4 sn3 N4 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn5 N4 sn5 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn6 sn5 sn6 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn7 sn6 sn7 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn8 sn7 N8 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn9 N8 sn9 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn10 sn9 sn10 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn11 sn10 sn11 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn12 sn11 N12 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn13 N12 sn13 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn14 sn13 sn14 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn15 sn14 sn15 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn16 sn15 N16 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn17 N16 sn17 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn18 sn17 sn18 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn19 sn18 sn19 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn20 sn19 N20 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn21 N20 sn21 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn22 sn21 sn22 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn23 sn22 sn23 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn24 sn23 N24 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn25 N24 sn25 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn26 sn25 sn26 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn27 sn26 sn27 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn28 sn27 N28 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn29 N28 sn29 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn30 sn29 N30 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn31 N30 sn31 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn32 sn31 N32 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn33 N32 sn33 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn34 sn33 sn34 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn35 sn34 sn35 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn36 sn35 N36 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn37 N36 sn37 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn38 sn37 sn38 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn39 sn38 sn39 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn40 sn39 N40 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn41 N40 sn41 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn42 sn41 sn42 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn43 sn42 sn43 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn44 sn43 N44 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn45 N44 sn45 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn46 sn45 N46 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn47 N46 sn47 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn48 sn47 N48 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn49 N48 sn49 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn50 sn49 sn50 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn51 sn50 sn51 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn52 sn51 N52 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn53 N52 sn53 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn54 sn53 sn54 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn55 sn54 sn55 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn56 sn55 N56 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn57 N56 sn57 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn58 sn57 sn58 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn59 sn58 sn59 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn60 sn59 N60 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn61 N60 sn61 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn62 sn61 N62 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn63 N62 sn63 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn64 sn63 N64 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn65 N64 sn65 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn66 sn65 sn66 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn67 sn66 sn67 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn68 sn67 N68 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn69 N68 sn69 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn70 sn69 sn70 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn71 sn70 sn71 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn72 sn71 N72 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn73 N72 sn73 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn74 sn73 sn74 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn75 sn74 sn75 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn76 sn75 N76 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn77 N76 sn77 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn78 sn77 sn78 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn79 sn78 sn79 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn80 sn79 N80 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn81 N80 sn81 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn82 sn81 sn82 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn83 sn82 sn83 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn84 sn83 N84 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn85 N84 sn85 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn86 sn85 sn86 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn87 sn86 sn87 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn88 sn87 N88 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn89 N88 sn89 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn90 sn89 sn90 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn91 sn90 sn91 sky130_fd_pr__res_generic_po W=4 L=0.75
XRn92 sn91 N92 sky130_fd_pr__res_generic_po W=4 L=0.75
XMcasn N92 NC sinkn VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=24 m=24
XMsinkn sinkn NS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=24 m=24

* wire loads, larger on the taps that reach the folders and comparators
cwp1 sp1 VSS 2f
cwp2 sp2 VSS 2f
cwp3 sp3 VSS 2f
cwp4 P4 VSS 10f
cwp5 sp5 VSS 2f
cwp6 sp6 VSS 2f
cwp7 sp7 VSS 2f
cwp8 P8 VSS 10f
cwp9 sp9 VSS 2f
cwp10 sp10 VSS 2f
cwp11 sp11 VSS 2f
cwp12 P12 VSS 10f
cwp13 sp13 VSS 2f
cwp14 sp14 VSS 2f
cwp15 sp15 VSS 2f
cwp16 P16 VSS 10f
cwp17 sp17 VSS 2f
cwp18 sp18 VSS 2f
cwp19 sp19 VSS 2f
cwp20 P20 VSS 10f
cwp21 sp21 VSS 2f
cwp22 sp22 VSS 2f
cwp23 sp23 VSS 2f
cwp24 P24 VSS 10f
cwp25 sp25 VSS 2f
cwp26 sp26 VSS 2f
cwp27 sp27 VSS 2f
cwp28 P28 VSS 10f
cwp29 sp29 VSS 2f
cwp30 P30 VSS 10f
cwp31 sp31 VSS 2f
cwp32 P32 VSS 10f
cwp33 sp33 VSS 2f
cwp34 sp34 VSS 2f
cwp35 sp35 VSS 2f
cwp36 P36 VSS 10f
cwp37 sp37 VSS 2f
cwp38 sp38 VSS 2f
cwp39 sp39 VSS 2f
cwp40 P40 VSS 10f
cwp41 sp41 VSS 2f
cwp42 sp42 VSS 2f
cwp43 sp43 VSS 2f
cwp44 P44 VSS 10f
cwp45 sp45 VSS 2f
cwp46 P46 VSS 10f
cwp47 sp47 VSS 2f
cwp48 P48 VSS 10f
cwp49 sp49 VSS 2f
cwp50 sp50 VSS 2f
cwp51 sp51 VSS 2f
cwp52 P52 VSS 10f
cwp53 sp53 VSS 2f
cwp54 sp54 VSS 2f
cwp55 sp55 VSS 2f
cwp56 P56 VSS 10f
cwp57 sp57 VSS 2f
cwp58 sp58 VSS 2f
cwp59 sp59 VSS 2f
cwp60 P60 VSS 10f
cwp61 sp61 VSS 2f
cwp62 P62 VSS 10f
cwp63 sp63 VSS 2f
cwp64 P64 VSS 10f
cwp65 sp65 VSS 2f
cwp66 sp66 VSS 2f
cwp67 sp67 VSS 2f
cwp68 P68 VSS 10f
cwp69 sp69 VSS 2f
cwp70 sp70 VSS 2f
cwp71 sp71 VSS 2f
cwp72 P72 VSS 10f
cwp73 sp73 VSS 2f
cwp74 sp74 VSS 2f
cwp75 sp75 VSS 2f
cwp76 P76 VSS 10f
cwp77 sp77 VSS 2f
cwp78 sp78 VSS 2f
cwp79 sp79 VSS 2f
cwp80 P80 VSS 10f
cwp81 sp81 VSS 2f
cwp82 sp82 VSS 2f
cwp83 sp83 VSS 2f
cwp84 P84 VSS 10f
cwp85 sp85 VSS 2f
cwp86 sp86 VSS 2f
cwp87 sp87 VSS 2f
cwp88 P88 VSS 10f
cwp89 sp89 VSS 2f
cwp90 sp90 VSS 2f
cwp91 sp91 VSS 2f
cwp92 P92 VSS 10f
cwn1 sn1 VSS 2f
cwn2 sn2 VSS 2f
cwn3 sn3 VSS 2f
cwn4 N4 VSS 10f
cwn5 sn5 VSS 2f
cwn6 sn6 VSS 2f
cwn7 sn7 VSS 2f
cwn8 N8 VSS 10f
cwn9 sn9 VSS 2f
cwn10 sn10 VSS 2f
cwn11 sn11 VSS 2f
cwn12 N12 VSS 10f
cwn13 sn13 VSS 2f
cwn14 sn14 VSS 2f
cwn15 sn15 VSS 2f
cwn16 N16 VSS 10f
cwn17 sn17 VSS 2f
cwn18 sn18 VSS 2f
cwn19 sn19 VSS 2f
cwn20 N20 VSS 10f
cwn21 sn21 VSS 2f
cwn22 sn22 VSS 2f
cwn23 sn23 VSS 2f
cwn24 N24 VSS 10f
cwn25 sn25 VSS 2f
cwn26 sn26 VSS 2f
cwn27 sn27 VSS 2f
cwn28 N28 VSS 10f
cwn29 sn29 VSS 2f
cwn30 N30 VSS 10f
cwn31 sn31 VSS 2f
cwn32 N32 VSS 10f
cwn33 sn33 VSS 2f
cwn34 sn34 VSS 2f
cwn35 sn35 VSS 2f
cwn36 N36 VSS 10f
cwn37 sn37 VSS 2f
cwn38 sn38 VSS 2f
cwn39 sn39 VSS 2f
cwn40 N40 VSS 10f
cwn41 sn41 VSS 2f
cwn42 sn42 VSS 2f
cwn43 sn43 VSS 2f
cwn44 N44 VSS 10f
cwn45 sn45 VSS 2f
cwn46 N46 VSS 10f
cwn47 sn47 VSS 2f
cwn48 N48 VSS 10f
cwn49 sn49 VSS 2f
cwn50 sn50 VSS 2f
cwn51 sn51 VSS 2f
cwn52 N52 VSS 10f
cwn53 sn53 VSS 2f
cwn54 sn54 VSS 2f
cwn55 sn55 VSS 2f
cwn56 N56 VSS 10f
cwn57 sn57 VSS 2f
cwn58 sn58 VSS 2f
cwn59 sn59 VSS 2f
cwn60 N60 VSS 10f
cwn61 sn61 VSS 2f
cwn62 N62 VSS 10f
cwn63 sn63 VSS 2f
cwn64 N64 VSS 10f
cwn65 sn65 VSS 2f
cwn66 sn66 VSS 2f
cwn67 sn67 VSS 2f
cwn68 N68 VSS 10f
cwn69 sn69 VSS 2f
cwn70 sn70 VSS 2f
cwn71 sn71 VSS 2f
cwn72 N72 VSS 10f
cwn73 sn73 VSS 2f
cwn74 sn74 VSS 2f
cwn75 sn75 VSS 2f
cwn76 N76 VSS 10f
cwn77 sn77 VSS 2f
cwn78 sn78 VSS 2f
cwn79 sn79 VSS 2f
cwn80 N80 VSS 10f
cwn81 sn81 VSS 2f
cwn82 sn82 VSS 2f
cwn83 sn83 VSS 2f
cwn84 N84 VSS 10f
cwn85 sn85 VSS 2f
cwn86 sn86 VSS 2f
cwn87 sn87 VSS 2f
cwn88 N88 VSS 10f
cwn89 sn89 VSS 2f
cwn90 sn90 VSS 2f
cwn91 sn91 VSS 2f
cwn92 N92 VSS 10f
.ends shift
