* Level-shift strings below the followers, 92 half-LSB segments each
.subckt shift OP ON P0 P4 P8 P12 P16 P20 P24 P28 P32 P36 P40 P44 P48 P52 P56 P60 P64 P68 P72 P76 P80 P84 P88 P92 P30 P46 P62 N0 N4 N8 N12 N16 N20 N24 N28 N32 N36 N40 N44 N48 N52 N56 N60 N64 N68 N72 N76 N80 N84 N88 N92 N30 N46 N62 NS NC SPEED VDD VSS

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

* speed select
* minimum inverter: SPEED is static, and speedb only holds the link PMOS gates and XMncr
XMspn speedb SPEED VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMspp speedb SPEED VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OP drive string, fast mode only
* A second string of the same segments and current hangs on the follower beside the
* loaded one, with no load of its own, and drives every fourth tap of it through a switch.
* In a step run at tt the loaded string alone took about 3.5 ns to bring the end crossing
* within 5 mV after a 160 mV step, and the two together about 2.5 ns. The step stays the
* current times a segment, so the taps do not move. In slow mode its sink is off and the
* switches open, so it carries no current. Its top is joined to tap 0.
XRdp1 P0 dp1 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp2 dp1 dp2 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp3 dp2 dp3 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp4 dp3 dp4 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp5 dp4 dp5 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp6 dp5 dp6 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp7 dp6 dp7 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp8 dp7 dp8 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp9 dp8 dp9 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp10 dp9 dp10 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp11 dp10 dp11 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp12 dp11 dp12 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp13 dp12 dp13 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp14 dp13 dp14 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp15 dp14 dp15 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp16 dp15 dp16 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp17 dp16 dp17 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp18 dp17 dp18 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp19 dp18 dp19 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp20 dp19 dp20 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp21 dp20 dp21 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp22 dp21 dp22 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp23 dp22 dp23 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp24 dp23 dp24 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp25 dp24 dp25 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp26 dp25 dp26 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp27 dp26 dp27 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp28 dp27 dp28 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp29 dp28 dp29 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp30 dp29 dp30 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp31 dp30 dp31 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp32 dp31 dp32 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp33 dp32 dp33 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp34 dp33 dp34 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp35 dp34 dp35 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp36 dp35 dp36 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp37 dp36 dp37 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp38 dp37 dp38 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp39 dp38 dp39 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp40 dp39 dp40 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp41 dp40 dp41 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp42 dp41 dp42 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp43 dp42 dp43 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp44 dp43 dp44 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp45 dp44 dp45 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp46 dp45 dp46 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp47 dp46 dp47 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp48 dp47 dp48 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp49 dp48 dp49 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp50 dp49 dp50 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp51 dp50 dp51 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp52 dp51 dp52 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp53 dp52 dp53 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp54 dp53 dp54 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp55 dp54 dp55 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp56 dp55 dp56 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp57 dp56 dp57 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp58 dp57 dp58 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp59 dp58 dp59 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp60 dp59 dp60 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp61 dp60 dp61 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp62 dp61 dp62 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp63 dp62 dp63 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp64 dp63 dp64 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp65 dp64 dp65 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp66 dp65 dp66 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp67 dp66 dp67 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp68 dp67 dp68 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp69 dp68 dp69 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp70 dp69 dp70 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp71 dp70 dp71 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp72 dp71 dp72 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp73 dp72 dp73 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp74 dp73 dp74 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp75 dp74 dp75 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp76 dp75 dp76 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp77 dp76 dp77 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp78 dp77 dp78 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp79 dp78 dp79 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp80 dp79 dp80 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp81 dp80 dp81 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp82 dp81 dp82 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp83 dp82 dp83 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp84 dp83 dp84 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp85 dp84 dp85 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp86 dp85 dp86 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp87 dp86 dp87 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp88 dp87 dp88 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp89 dp88 dp89 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp90 dp89 dp90 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp91 dp90 dp91 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdp92 dp91 dp92 sky130_fd_pr__res_generic_po W=4 L=0.75
* links: 2/0.15 each side, an estimated 1 to 2 kohm over the taps' range. A tap carries
* about 0.1 pF, so even 3 kohm is a 0.3 ns time constant, and the links carry no current
* at rest. The step run gave the same settling with 100 ohm and with 3 kohm links.
XMlpn4 P4 SPEED dp4 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpp4 P4 speedb dp4 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpn8 P8 SPEED dp8 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpp8 P8 speedb dp8 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpn12 P12 SPEED dp12 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpp12 P12 speedb dp12 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpn16 P16 SPEED dp16 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpp16 P16 speedb dp16 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpn20 P20 SPEED dp20 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpp20 P20 speedb dp20 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpn24 P24 SPEED dp24 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpp24 P24 speedb dp24 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpn28 P28 SPEED dp28 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpp28 P28 speedb dp28 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpn32 P32 SPEED dp32 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpp32 P32 speedb dp32 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpn36 P36 SPEED dp36 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpp36 P36 speedb dp36 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpn40 P40 SPEED dp40 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpp40 P40 speedb dp40 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpn44 P44 SPEED dp44 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpp44 P44 speedb dp44 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpn48 P48 SPEED dp48 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpp48 P48 speedb dp48 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpn52 P52 SPEED dp52 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpp52 P52 speedb dp52 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpn56 P56 SPEED dp56 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpp56 P56 speedb dp56 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpn60 P60 SPEED dp60 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpp60 P60 speedb dp60 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpn64 P64 SPEED dp64 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpp64 P64 speedb dp64 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpn68 P68 SPEED dp68 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpp68 P68 speedb dp68 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpn72 P72 SPEED dp72 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpp72 P72 speedb dp72 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpn76 P76 SPEED dp76 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpp76 P76 speedb dp76 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpn80 P80 SPEED dp80 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpp80 P80 speedb dp80 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpn84 P84 SPEED dp84 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpp84 P84 speedb dp84 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpn88 P88 SPEED dp88 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpp88 P88 speedb dp88 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpn92 P92 SPEED dp92 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlpp92 P92 speedb dp92 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 24 NS units, as the loaded string; the cascode gate is grounded in slow mode
XMcasdp dp92 ncd sinkdp VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=24 m=24
XMsinkdp sinkdp NS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=24 m=24

* ON drive string, fast mode only
XRdn1 N0 dn1 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn2 dn1 dn2 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn3 dn2 dn3 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn4 dn3 dn4 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn5 dn4 dn5 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn6 dn5 dn6 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn7 dn6 dn7 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn8 dn7 dn8 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn9 dn8 dn9 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn10 dn9 dn10 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn11 dn10 dn11 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn12 dn11 dn12 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn13 dn12 dn13 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn14 dn13 dn14 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn15 dn14 dn15 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn16 dn15 dn16 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn17 dn16 dn17 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn18 dn17 dn18 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn19 dn18 dn19 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn20 dn19 dn20 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn21 dn20 dn21 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn22 dn21 dn22 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn23 dn22 dn23 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn24 dn23 dn24 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn25 dn24 dn25 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn26 dn25 dn26 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn27 dn26 dn27 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn28 dn27 dn28 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn29 dn28 dn29 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn30 dn29 dn30 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn31 dn30 dn31 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn32 dn31 dn32 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn33 dn32 dn33 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn34 dn33 dn34 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn35 dn34 dn35 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn36 dn35 dn36 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn37 dn36 dn37 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn38 dn37 dn38 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn39 dn38 dn39 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn40 dn39 dn40 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn41 dn40 dn41 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn42 dn41 dn42 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn43 dn42 dn43 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn44 dn43 dn44 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn45 dn44 dn45 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn46 dn45 dn46 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn47 dn46 dn47 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn48 dn47 dn48 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn49 dn48 dn49 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn50 dn49 dn50 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn51 dn50 dn51 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn52 dn51 dn52 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn53 dn52 dn53 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn54 dn53 dn54 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn55 dn54 dn55 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn56 dn55 dn56 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn57 dn56 dn57 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn58 dn57 dn58 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn59 dn58 dn59 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn60 dn59 dn60 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn61 dn60 dn61 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn62 dn61 dn62 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn63 dn62 dn63 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn64 dn63 dn64 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn65 dn64 dn65 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn66 dn65 dn66 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn67 dn66 dn67 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn68 dn67 dn68 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn69 dn68 dn69 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn70 dn69 dn70 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn71 dn70 dn71 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn72 dn71 dn72 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn73 dn72 dn73 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn74 dn73 dn74 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn75 dn74 dn75 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn76 dn75 dn76 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn77 dn76 dn77 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn78 dn77 dn78 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn79 dn78 dn79 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn80 dn79 dn80 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn81 dn80 dn81 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn82 dn81 dn82 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn83 dn82 dn83 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn84 dn83 dn84 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn85 dn84 dn85 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn86 dn85 dn86 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn87 dn86 dn87 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn88 dn87 dn88 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn89 dn88 dn89 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn90 dn89 dn90 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn91 dn90 dn91 sky130_fd_pr__res_generic_po W=4 L=0.75
XRdn92 dn91 dn92 sky130_fd_pr__res_generic_po W=4 L=0.75
XMlnn4 N4 SPEED dn4 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnp4 N4 speedb dn4 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnn8 N8 SPEED dn8 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnp8 N8 speedb dn8 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnn12 N12 SPEED dn12 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnp12 N12 speedb dn12 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnn16 N16 SPEED dn16 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnp16 N16 speedb dn16 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnn20 N20 SPEED dn20 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnp20 N20 speedb dn20 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnn24 N24 SPEED dn24 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnp24 N24 speedb dn24 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnn28 N28 SPEED dn28 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnp28 N28 speedb dn28 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnn32 N32 SPEED dn32 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnp32 N32 speedb dn32 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnn36 N36 SPEED dn36 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnp36 N36 speedb dn36 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnn40 N40 SPEED dn40 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnp40 N40 speedb dn40 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnn44 N44 SPEED dn44 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnp44 N44 speedb dn44 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnn48 N48 SPEED dn48 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnp48 N48 speedb dn48 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnn52 N52 SPEED dn52 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnp52 N52 speedb dn52 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnn56 N56 SPEED dn56 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnp56 N56 speedb dn56 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnn60 N60 SPEED dn60 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnp60 N60 speedb dn60 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnn64 N64 SPEED dn64 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnp64 N64 speedb dn64 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnn68 N68 SPEED dn68 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnp68 N68 speedb dn68 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnn72 N72 SPEED dn72 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnp72 N72 speedb dn72 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnn76 N76 SPEED dn76 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnp76 N76 speedb dn76 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnn80 N80 SPEED dn80 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnp80 N80 speedb dn80 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnn84 N84 SPEED dn84 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnp84 N84 speedb dn84 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnn88 N88 SPEED dn88 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnp88 N88 speedb dn88 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnn92 N92 SPEED dn92 VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlnp92 N92 speedb dn92 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 24 NS units
XMcasdn dn92 ncd sinkdn VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=24 m=24
XMsinkdn sinkdn NS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=24 m=24

* drive strings' cascode gate
* 1/0.15 switches: the line carries only gate charge, and SPEED is static
XMncs NC SPEED ncd VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMncr ncd speedb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
* drive strings, wire only
cwdp1 dp1 VSS 1f
cwdp2 dp2 VSS 1f
cwdp3 dp3 VSS 1f
cwdp4 dp4 VSS 1f
cwdp5 dp5 VSS 1f
cwdp6 dp6 VSS 1f
cwdp7 dp7 VSS 1f
cwdp8 dp8 VSS 1f
cwdp9 dp9 VSS 1f
cwdp10 dp10 VSS 1f
cwdp11 dp11 VSS 1f
cwdp12 dp12 VSS 1f
cwdp13 dp13 VSS 1f
cwdp14 dp14 VSS 1f
cwdp15 dp15 VSS 1f
cwdp16 dp16 VSS 1f
cwdp17 dp17 VSS 1f
cwdp18 dp18 VSS 1f
cwdp19 dp19 VSS 1f
cwdp20 dp20 VSS 1f
cwdp21 dp21 VSS 1f
cwdp22 dp22 VSS 1f
cwdp23 dp23 VSS 1f
cwdp24 dp24 VSS 1f
cwdp25 dp25 VSS 1f
cwdp26 dp26 VSS 1f
cwdp27 dp27 VSS 1f
cwdp28 dp28 VSS 1f
cwdp29 dp29 VSS 1f
cwdp30 dp30 VSS 1f
cwdp31 dp31 VSS 1f
cwdp32 dp32 VSS 1f
cwdp33 dp33 VSS 1f
cwdp34 dp34 VSS 1f
cwdp35 dp35 VSS 1f
cwdp36 dp36 VSS 1f
cwdp37 dp37 VSS 1f
cwdp38 dp38 VSS 1f
cwdp39 dp39 VSS 1f
cwdp40 dp40 VSS 1f
cwdp41 dp41 VSS 1f
cwdp42 dp42 VSS 1f
cwdp43 dp43 VSS 1f
cwdp44 dp44 VSS 1f
cwdp45 dp45 VSS 1f
cwdp46 dp46 VSS 1f
cwdp47 dp47 VSS 1f
cwdp48 dp48 VSS 1f
cwdp49 dp49 VSS 1f
cwdp50 dp50 VSS 1f
cwdp51 dp51 VSS 1f
cwdp52 dp52 VSS 1f
cwdp53 dp53 VSS 1f
cwdp54 dp54 VSS 1f
cwdp55 dp55 VSS 1f
cwdp56 dp56 VSS 1f
cwdp57 dp57 VSS 1f
cwdp58 dp58 VSS 1f
cwdp59 dp59 VSS 1f
cwdp60 dp60 VSS 1f
cwdp61 dp61 VSS 1f
cwdp62 dp62 VSS 1f
cwdp63 dp63 VSS 1f
cwdp64 dp64 VSS 1f
cwdp65 dp65 VSS 1f
cwdp66 dp66 VSS 1f
cwdp67 dp67 VSS 1f
cwdp68 dp68 VSS 1f
cwdp69 dp69 VSS 1f
cwdp70 dp70 VSS 1f
cwdp71 dp71 VSS 1f
cwdp72 dp72 VSS 1f
cwdp73 dp73 VSS 1f
cwdp74 dp74 VSS 1f
cwdp75 dp75 VSS 1f
cwdp76 dp76 VSS 1f
cwdp77 dp77 VSS 1f
cwdp78 dp78 VSS 1f
cwdp79 dp79 VSS 1f
cwdp80 dp80 VSS 1f
cwdp81 dp81 VSS 1f
cwdp82 dp82 VSS 1f
cwdp83 dp83 VSS 1f
cwdp84 dp84 VSS 1f
cwdp85 dp85 VSS 1f
cwdp86 dp86 VSS 1f
cwdp87 dp87 VSS 1f
cwdp88 dp88 VSS 1f
cwdp89 dp89 VSS 1f
cwdp90 dp90 VSS 1f
cwdp91 dp91 VSS 1f
cwdp92 dp92 VSS 1f
cwdn1 dn1 VSS 1f
cwdn2 dn2 VSS 1f
cwdn3 dn3 VSS 1f
cwdn4 dn4 VSS 1f
cwdn5 dn5 VSS 1f
cwdn6 dn6 VSS 1f
cwdn7 dn7 VSS 1f
cwdn8 dn8 VSS 1f
cwdn9 dn9 VSS 1f
cwdn10 dn10 VSS 1f
cwdn11 dn11 VSS 1f
cwdn12 dn12 VSS 1f
cwdn13 dn13 VSS 1f
cwdn14 dn14 VSS 1f
cwdn15 dn15 VSS 1f
cwdn16 dn16 VSS 1f
cwdn17 dn17 VSS 1f
cwdn18 dn18 VSS 1f
cwdn19 dn19 VSS 1f
cwdn20 dn20 VSS 1f
cwdn21 dn21 VSS 1f
cwdn22 dn22 VSS 1f
cwdn23 dn23 VSS 1f
cwdn24 dn24 VSS 1f
cwdn25 dn25 VSS 1f
cwdn26 dn26 VSS 1f
cwdn27 dn27 VSS 1f
cwdn28 dn28 VSS 1f
cwdn29 dn29 VSS 1f
cwdn30 dn30 VSS 1f
cwdn31 dn31 VSS 1f
cwdn32 dn32 VSS 1f
cwdn33 dn33 VSS 1f
cwdn34 dn34 VSS 1f
cwdn35 dn35 VSS 1f
cwdn36 dn36 VSS 1f
cwdn37 dn37 VSS 1f
cwdn38 dn38 VSS 1f
cwdn39 dn39 VSS 1f
cwdn40 dn40 VSS 1f
cwdn41 dn41 VSS 1f
cwdn42 dn42 VSS 1f
cwdn43 dn43 VSS 1f
cwdn44 dn44 VSS 1f
cwdn45 dn45 VSS 1f
cwdn46 dn46 VSS 1f
cwdn47 dn47 VSS 1f
cwdn48 dn48 VSS 1f
cwdn49 dn49 VSS 1f
cwdn50 dn50 VSS 1f
cwdn51 dn51 VSS 1f
cwdn52 dn52 VSS 1f
cwdn53 dn53 VSS 1f
cwdn54 dn54 VSS 1f
cwdn55 dn55 VSS 1f
cwdn56 dn56 VSS 1f
cwdn57 dn57 VSS 1f
cwdn58 dn58 VSS 1f
cwdn59 dn59 VSS 1f
cwdn60 dn60 VSS 1f
cwdn61 dn61 VSS 1f
cwdn62 dn62 VSS 1f
cwdn63 dn63 VSS 1f
cwdn64 dn64 VSS 1f
cwdn65 dn65 VSS 1f
cwdn66 dn66 VSS 1f
cwdn67 dn67 VSS 1f
cwdn68 dn68 VSS 1f
cwdn69 dn69 VSS 1f
cwdn70 dn70 VSS 1f
cwdn71 dn71 VSS 1f
cwdn72 dn72 VSS 1f
cwdn73 dn73 VSS 1f
cwdn74 dn74 VSS 1f
cwdn75 dn75 VSS 1f
cwdn76 dn76 VSS 1f
cwdn77 dn77 VSS 1f
cwdn78 dn78 VSS 1f
cwdn79 dn79 VSS 1f
cwdn80 dn80 VSS 1f
cwdn81 dn81 VSS 1f
cwdn82 dn82 VSS 1f
cwdn83 dn83 VSS 1f
cwdn84 dn84 VSS 1f
cwdn85 dn85 VSS 1f
cwdn86 dn86 VSS 1f
cwdn87 dn87 VSS 1f
cwdn88 dn88 VSS 1f
cwdn89 dn89 VSS 1f
cwdn90 dn90 VSS 1f
cwdn91 dn91 VSS 1f
cwdn92 dn92 VSS 1f
.ends shift
