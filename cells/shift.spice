* Level-shift strings below the followers, 68 half-LSB segments each
.subckt shift OP ON P0 P4 P8 P12 P16 P20 P24 P28 P32 P36 P40 P44 P48 P52 P56 P60 P64 P68 P14 P18 P34 P50 P54 N0 N4 N8 N12 N16 N20 N24 N28 N32 N36 N40 N44 N48 N52 N56 N60 N64 N68 N14 N18 N34 N50 N54 NS VDD VSS

* OP string
* Each segment is 4/1 um of the bias loop's poly (about 12 ohm), so the step follows the
* loop resistor. Tap 0 is the follower source, joined to it by a short metal1 strap.
* The kit has metal1 only as a resistor model, not as a subcircuit.
Rstrapp OP P0 sky130_fd_pr__res_generic_m1 w=1 l=0.5
XRp1 P0 sp1 sky130_fd_pr__res_generic_po W=4 L=1
XRp2 sp1 sp2 sky130_fd_pr__res_generic_po W=4 L=1
XRp3 sp2 sp3 sky130_fd_pr__res_generic_po W=4 L=1
XRp4 sp3 P4 sky130_fd_pr__res_generic_po W=4 L=1
XRp5 P4 sp5 sky130_fd_pr__res_generic_po W=4 L=1
XRp6 sp5 sp6 sky130_fd_pr__res_generic_po W=4 L=1
XRp7 sp6 sp7 sky130_fd_pr__res_generic_po W=4 L=1
XRp8 sp7 P8 sky130_fd_pr__res_generic_po W=4 L=1
XRp9 P8 sp9 sky130_fd_pr__res_generic_po W=4 L=1
XRp10 sp9 sp10 sky130_fd_pr__res_generic_po W=4 L=1
XRp11 sp10 sp11 sky130_fd_pr__res_generic_po W=4 L=1
XRp12 sp11 P12 sky130_fd_pr__res_generic_po W=4 L=1
XRp13 P12 sp13 sky130_fd_pr__res_generic_po W=4 L=1
XRp14 sp13 P14 sky130_fd_pr__res_generic_po W=4 L=1
XRp15 P14 sp15 sky130_fd_pr__res_generic_po W=4 L=1
XRp16 sp15 P16 sky130_fd_pr__res_generic_po W=4 L=1
XRp17 P16 sp17 sky130_fd_pr__res_generic_po W=4 L=1
XRp18 sp17 P18 sky130_fd_pr__res_generic_po W=4 L=1
XRp19 P18 sp19 sky130_fd_pr__res_generic_po W=4 L=1
XRp20 sp19 P20 sky130_fd_pr__res_generic_po W=4 L=1
XRp21 P20 sp21 sky130_fd_pr__res_generic_po W=4 L=1
XRp22 sp21 sp22 sky130_fd_pr__res_generic_po W=4 L=1
XRp23 sp22 sp23 sky130_fd_pr__res_generic_po W=4 L=1
XRp24 sp23 P24 sky130_fd_pr__res_generic_po W=4 L=1
XRp25 P24 sp25 sky130_fd_pr__res_generic_po W=4 L=1
XRp26 sp25 sp26 sky130_fd_pr__res_generic_po W=4 L=1
XRp27 sp26 sp27 sky130_fd_pr__res_generic_po W=4 L=1
XRp28 sp27 P28 sky130_fd_pr__res_generic_po W=4 L=1
XRp29 P28 sp29 sky130_fd_pr__res_generic_po W=4 L=1
XRp30 sp29 sp30 sky130_fd_pr__res_generic_po W=4 L=1
XRp31 sp30 sp31 sky130_fd_pr__res_generic_po W=4 L=1
XRp32 sp31 P32 sky130_fd_pr__res_generic_po W=4 L=1
XRp33 P32 sp33 sky130_fd_pr__res_generic_po W=4 L=1
XRp34 sp33 P34 sky130_fd_pr__res_generic_po W=4 L=1
XRp35 P34 sp35 sky130_fd_pr__res_generic_po W=4 L=1
XRp36 sp35 P36 sky130_fd_pr__res_generic_po W=4 L=1
XRp37 P36 sp37 sky130_fd_pr__res_generic_po W=4 L=1
XRp38 sp37 sp38 sky130_fd_pr__res_generic_po W=4 L=1
XRp39 sp38 sp39 sky130_fd_pr__res_generic_po W=4 L=1
XRp40 sp39 P40 sky130_fd_pr__res_generic_po W=4 L=1
XRp41 P40 sp41 sky130_fd_pr__res_generic_po W=4 L=1
XRp42 sp41 sp42 sky130_fd_pr__res_generic_po W=4 L=1
XRp43 sp42 sp43 sky130_fd_pr__res_generic_po W=4 L=1
XRp44 sp43 P44 sky130_fd_pr__res_generic_po W=4 L=1
XRp45 P44 sp45 sky130_fd_pr__res_generic_po W=4 L=1
XRp46 sp45 sp46 sky130_fd_pr__res_generic_po W=4 L=1
XRp47 sp46 sp47 sky130_fd_pr__res_generic_po W=4 L=1
XRp48 sp47 P48 sky130_fd_pr__res_generic_po W=4 L=1
XRp49 P48 sp49 sky130_fd_pr__res_generic_po W=4 L=1
XRp50 sp49 P50 sky130_fd_pr__res_generic_po W=4 L=1
XRp51 P50 sp51 sky130_fd_pr__res_generic_po W=4 L=1
XRp52 sp51 P52 sky130_fd_pr__res_generic_po W=4 L=1
XRp53 P52 sp53 sky130_fd_pr__res_generic_po W=4 L=1
XRp54 sp53 P54 sky130_fd_pr__res_generic_po W=4 L=1
XRp55 P54 sp55 sky130_fd_pr__res_generic_po W=4 L=1
XRp56 sp55 P56 sky130_fd_pr__res_generic_po W=4 L=1
XRp57 P56 sp57 sky130_fd_pr__res_generic_po W=4 L=1
XRp58 sp57 sp58 sky130_fd_pr__res_generic_po W=4 L=1
XRp59 sp58 sp59 sky130_fd_pr__res_generic_po W=4 L=1
XRp60 sp59 P60 sky130_fd_pr__res_generic_po W=4 L=1
XRp61 P60 sp61 sky130_fd_pr__res_generic_po W=4 L=1
XRp62 sp61 sp62 sky130_fd_pr__res_generic_po W=4 L=1
XRp63 sp62 sp63 sky130_fd_pr__res_generic_po W=4 L=1
XRp64 sp63 P64 sky130_fd_pr__res_generic_po W=4 L=1
XRp65 P64 sp65 sky130_fd_pr__res_generic_po W=4 L=1
XRp66 sp65 sp66 sky130_fd_pr__res_generic_po W=4 L=1
XRp67 sp66 sp67 sky130_fd_pr__res_generic_po W=4 L=1
XRp68 sp67 P68 sky130_fd_pr__res_generic_po W=4 L=1
* 18 NS units: 450 uA, the follower's whole current
XMsinkp P68 NS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=18 m=18

* ON string
* Each segment is 4/1 um of the bias loop's poly (about 12 ohm), so the step follows the
* loop resistor. Tap 0 is the follower source, joined to it by a short metal1 strap.
* The kit has metal1 only as a resistor model, not as a subcircuit.
Rstrapn ON N0 sky130_fd_pr__res_generic_m1 w=1 l=0.5
XRn1 N0 sn1 sky130_fd_pr__res_generic_po W=4 L=1
XRn2 sn1 sn2 sky130_fd_pr__res_generic_po W=4 L=1
XRn3 sn2 sn3 sky130_fd_pr__res_generic_po W=4 L=1
XRn4 sn3 N4 sky130_fd_pr__res_generic_po W=4 L=1
XRn5 N4 sn5 sky130_fd_pr__res_generic_po W=4 L=1
XRn6 sn5 sn6 sky130_fd_pr__res_generic_po W=4 L=1
XRn7 sn6 sn7 sky130_fd_pr__res_generic_po W=4 L=1
XRn8 sn7 N8 sky130_fd_pr__res_generic_po W=4 L=1
XRn9 N8 sn9 sky130_fd_pr__res_generic_po W=4 L=1
XRn10 sn9 sn10 sky130_fd_pr__res_generic_po W=4 L=1
XRn11 sn10 sn11 sky130_fd_pr__res_generic_po W=4 L=1
XRn12 sn11 N12 sky130_fd_pr__res_generic_po W=4 L=1
XRn13 N12 sn13 sky130_fd_pr__res_generic_po W=4 L=1
XRn14 sn13 N14 sky130_fd_pr__res_generic_po W=4 L=1
XRn15 N14 sn15 sky130_fd_pr__res_generic_po W=4 L=1
XRn16 sn15 N16 sky130_fd_pr__res_generic_po W=4 L=1
XRn17 N16 sn17 sky130_fd_pr__res_generic_po W=4 L=1
XRn18 sn17 N18 sky130_fd_pr__res_generic_po W=4 L=1
XRn19 N18 sn19 sky130_fd_pr__res_generic_po W=4 L=1
XRn20 sn19 N20 sky130_fd_pr__res_generic_po W=4 L=1
XRn21 N20 sn21 sky130_fd_pr__res_generic_po W=4 L=1
XRn22 sn21 sn22 sky130_fd_pr__res_generic_po W=4 L=1
XRn23 sn22 sn23 sky130_fd_pr__res_generic_po W=4 L=1
XRn24 sn23 N24 sky130_fd_pr__res_generic_po W=4 L=1
XRn25 N24 sn25 sky130_fd_pr__res_generic_po W=4 L=1
XRn26 sn25 sn26 sky130_fd_pr__res_generic_po W=4 L=1
XRn27 sn26 sn27 sky130_fd_pr__res_generic_po W=4 L=1
XRn28 sn27 N28 sky130_fd_pr__res_generic_po W=4 L=1
XRn29 N28 sn29 sky130_fd_pr__res_generic_po W=4 L=1
XRn30 sn29 sn30 sky130_fd_pr__res_generic_po W=4 L=1
XRn31 sn30 sn31 sky130_fd_pr__res_generic_po W=4 L=1
XRn32 sn31 N32 sky130_fd_pr__res_generic_po W=4 L=1
XRn33 N32 sn33 sky130_fd_pr__res_generic_po W=4 L=1
XRn34 sn33 N34 sky130_fd_pr__res_generic_po W=4 L=1
XRn35 N34 sn35 sky130_fd_pr__res_generic_po W=4 L=1
XRn36 sn35 N36 sky130_fd_pr__res_generic_po W=4 L=1
XRn37 N36 sn37 sky130_fd_pr__res_generic_po W=4 L=1
XRn38 sn37 sn38 sky130_fd_pr__res_generic_po W=4 L=1
XRn39 sn38 sn39 sky130_fd_pr__res_generic_po W=4 L=1
XRn40 sn39 N40 sky130_fd_pr__res_generic_po W=4 L=1
XRn41 N40 sn41 sky130_fd_pr__res_generic_po W=4 L=1
XRn42 sn41 sn42 sky130_fd_pr__res_generic_po W=4 L=1
XRn43 sn42 sn43 sky130_fd_pr__res_generic_po W=4 L=1
XRn44 sn43 N44 sky130_fd_pr__res_generic_po W=4 L=1
XRn45 N44 sn45 sky130_fd_pr__res_generic_po W=4 L=1
XRn46 sn45 sn46 sky130_fd_pr__res_generic_po W=4 L=1
XRn47 sn46 sn47 sky130_fd_pr__res_generic_po W=4 L=1
XRn48 sn47 N48 sky130_fd_pr__res_generic_po W=4 L=1
XRn49 N48 sn49 sky130_fd_pr__res_generic_po W=4 L=1
XRn50 sn49 N50 sky130_fd_pr__res_generic_po W=4 L=1
XRn51 N50 sn51 sky130_fd_pr__res_generic_po W=4 L=1
XRn52 sn51 N52 sky130_fd_pr__res_generic_po W=4 L=1
XRn53 N52 sn53 sky130_fd_pr__res_generic_po W=4 L=1
XRn54 sn53 N54 sky130_fd_pr__res_generic_po W=4 L=1
XRn55 N54 sn55 sky130_fd_pr__res_generic_po W=4 L=1
XRn56 sn55 N56 sky130_fd_pr__res_generic_po W=4 L=1
XRn57 N56 sn57 sky130_fd_pr__res_generic_po W=4 L=1
XRn58 sn57 sn58 sky130_fd_pr__res_generic_po W=4 L=1
XRn59 sn58 sn59 sky130_fd_pr__res_generic_po W=4 L=1
XRn60 sn59 N60 sky130_fd_pr__res_generic_po W=4 L=1
XRn61 N60 sn61 sky130_fd_pr__res_generic_po W=4 L=1
XRn62 sn61 sn62 sky130_fd_pr__res_generic_po W=4 L=1
XRn63 sn62 sn63 sky130_fd_pr__res_generic_po W=4 L=1
XRn64 sn63 N64 sky130_fd_pr__res_generic_po W=4 L=1
XRn65 N64 sn65 sky130_fd_pr__res_generic_po W=4 L=1
XRn66 sn65 sn66 sky130_fd_pr__res_generic_po W=4 L=1
XRn67 sn66 sn67 sky130_fd_pr__res_generic_po W=4 L=1
XRn68 sn67 N68 sky130_fd_pr__res_generic_po W=4 L=1
* 18 NS units: 450 uA, the follower's whole current
XMsinkn N68 NS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=18 m=18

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
cwp14 P14 VSS 10f
cwp15 sp15 VSS 2f
cwp16 P16 VSS 10f
cwp17 sp17 VSS 2f
cwp18 P18 VSS 10f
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
cwp30 sp30 VSS 2f
cwp31 sp31 VSS 2f
cwp32 P32 VSS 10f
cwp33 sp33 VSS 2f
cwp34 P34 VSS 10f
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
cwp46 sp46 VSS 2f
cwp47 sp47 VSS 2f
cwp48 P48 VSS 10f
cwp49 sp49 VSS 2f
cwp50 P50 VSS 10f
cwp51 sp51 VSS 2f
cwp52 P52 VSS 10f
cwp53 sp53 VSS 2f
cwp54 P54 VSS 10f
cwp55 sp55 VSS 2f
cwp56 P56 VSS 10f
cwp57 sp57 VSS 2f
cwp58 sp58 VSS 2f
cwp59 sp59 VSS 2f
cwp60 P60 VSS 10f
cwp61 sp61 VSS 2f
cwp62 sp62 VSS 2f
cwp63 sp63 VSS 2f
cwp64 P64 VSS 10f
cwp65 sp65 VSS 2f
cwp66 sp66 VSS 2f
cwp67 sp67 VSS 2f
cwp68 P68 VSS 10f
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
cwn14 N14 VSS 10f
cwn15 sn15 VSS 2f
cwn16 N16 VSS 10f
cwn17 sn17 VSS 2f
cwn18 N18 VSS 10f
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
cwn30 sn30 VSS 2f
cwn31 sn31 VSS 2f
cwn32 N32 VSS 10f
cwn33 sn33 VSS 2f
cwn34 N34 VSS 10f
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
cwn46 sn46 VSS 2f
cwn47 sn47 VSS 2f
cwn48 N48 VSS 10f
cwn49 sn49 VSS 2f
cwn50 N50 VSS 10f
cwn51 sn51 VSS 2f
cwn52 N52 VSS 10f
cwn53 sn53 VSS 2f
cwn54 N54 VSS 10f
cwn55 sn55 VSS 2f
cwn56 N56 VSS 10f
cwn57 sn57 VSS 2f
cwn58 sn58 VSS 2f
cwn59 sn59 VSS 2f
cwn60 N60 VSS 10f
cwn61 sn61 VSS 2f
cwn62 sn62 VSS 2f
cwn63 sn63 VSS 2f
cwn64 N64 VSS 10f
cwn65 sn65 VSS 2f
cwn66 sn66 VSS 2f
cwn67 sn67 VSS 2f
cwn68 N68 VSS 10f
.ends shift
