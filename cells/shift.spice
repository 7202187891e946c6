* Level-shift strings below the followers, 92 half-LSB segments each
.subckt shift OP ON P0 P4 P8 P12 P16 P20 P24 P28 P32 P36 P40 P44 P48 P52 P56 P60 P64 P68 P72 P76 P80 P84 P88 P92 P30 P46 P62 N0 N4 N8 N12 N16 N20 N24 N28 N32 N36 N40 N44 N48 N52 N56 N60 N64 N68 N72 N76 N80 N84 N88 N92 N30 N46 N62 NS NC SPEED VDD VSS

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
XRp14 sp13 sp14 sky130_fd_pr__res_generic_po W=4 L=1
XRp15 sp14 sp15 sky130_fd_pr__res_generic_po W=4 L=1
XRp16 sp15 P16 sky130_fd_pr__res_generic_po W=4 L=1
XRp17 P16 sp17 sky130_fd_pr__res_generic_po W=4 L=1
XRp18 sp17 sp18 sky130_fd_pr__res_generic_po W=4 L=1
XRp19 sp18 sp19 sky130_fd_pr__res_generic_po W=4 L=1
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
XRp30 sp29 P30 sky130_fd_pr__res_generic_po W=4 L=1
XRp31 P30 sp31 sky130_fd_pr__res_generic_po W=4 L=1
XRp32 sp31 P32 sky130_fd_pr__res_generic_po W=4 L=1
XRp33 P32 sp33 sky130_fd_pr__res_generic_po W=4 L=1
XRp34 sp33 sp34 sky130_fd_pr__res_generic_po W=4 L=1
XRp35 sp34 sp35 sky130_fd_pr__res_generic_po W=4 L=1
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
XRp46 sp45 P46 sky130_fd_pr__res_generic_po W=4 L=1
XRp47 P46 sp47 sky130_fd_pr__res_generic_po W=4 L=1
XRp48 sp47 P48 sky130_fd_pr__res_generic_po W=4 L=1
XRp49 P48 sp49 sky130_fd_pr__res_generic_po W=4 L=1
XRp50 sp49 sp50 sky130_fd_pr__res_generic_po W=4 L=1
XRp51 sp50 sp51 sky130_fd_pr__res_generic_po W=4 L=1
XRp52 sp51 P52 sky130_fd_pr__res_generic_po W=4 L=1
XRp53 P52 sp53 sky130_fd_pr__res_generic_po W=4 L=1
XRp54 sp53 sp54 sky130_fd_pr__res_generic_po W=4 L=1
XRp55 sp54 sp55 sky130_fd_pr__res_generic_po W=4 L=1
XRp56 sp55 P56 sky130_fd_pr__res_generic_po W=4 L=1
XRp57 P56 sp57 sky130_fd_pr__res_generic_po W=4 L=1
XRp58 sp57 sp58 sky130_fd_pr__res_generic_po W=4 L=1
XRp59 sp58 sp59 sky130_fd_pr__res_generic_po W=4 L=1
XRp60 sp59 P60 sky130_fd_pr__res_generic_po W=4 L=1
XRp61 P60 sp61 sky130_fd_pr__res_generic_po W=4 L=1
XRp62 sp61 P62 sky130_fd_pr__res_generic_po W=4 L=1
XRp63 P62 sp63 sky130_fd_pr__res_generic_po W=4 L=1
XRp64 sp63 P64 sky130_fd_pr__res_generic_po W=4 L=1
XRp65 P64 sp65 sky130_fd_pr__res_generic_po W=4 L=1
XRp66 sp65 sp66 sky130_fd_pr__res_generic_po W=4 L=1
XRp67 sp66 sp67 sky130_fd_pr__res_generic_po W=4 L=1
XRp68 sp67 P68 sky130_fd_pr__res_generic_po W=4 L=1
XRp69 P68 sp69 sky130_fd_pr__res_generic_po W=4 L=1
XRp70 sp69 sp70 sky130_fd_pr__res_generic_po W=4 L=1
XRp71 sp70 sp71 sky130_fd_pr__res_generic_po W=4 L=1
XRp72 sp71 P72 sky130_fd_pr__res_generic_po W=4 L=1
XRp73 P72 sp73 sky130_fd_pr__res_generic_po W=4 L=1
XRp74 sp73 sp74 sky130_fd_pr__res_generic_po W=4 L=1
XRp75 sp74 sp75 sky130_fd_pr__res_generic_po W=4 L=1
XRp76 sp75 P76 sky130_fd_pr__res_generic_po W=4 L=1
XRp77 P76 sp77 sky130_fd_pr__res_generic_po W=4 L=1
XRp78 sp77 sp78 sky130_fd_pr__res_generic_po W=4 L=1
XRp79 sp78 sp79 sky130_fd_pr__res_generic_po W=4 L=1
XRp80 sp79 P80 sky130_fd_pr__res_generic_po W=4 L=1
XRp81 P80 sp81 sky130_fd_pr__res_generic_po W=4 L=1
XRp82 sp81 sp82 sky130_fd_pr__res_generic_po W=4 L=1
XRp83 sp82 sp83 sky130_fd_pr__res_generic_po W=4 L=1
XRp84 sp83 P84 sky130_fd_pr__res_generic_po W=4 L=1
XRp85 P84 sp85 sky130_fd_pr__res_generic_po W=4 L=1
XRp86 sp85 sp86 sky130_fd_pr__res_generic_po W=4 L=1
XRp87 sp86 sp87 sky130_fd_pr__res_generic_po W=4 L=1
XRp88 sp87 P88 sky130_fd_pr__res_generic_po W=4 L=1
XRp89 P88 sp89 sky130_fd_pr__res_generic_po W=4 L=1
XRp90 sp89 sp90 sky130_fd_pr__res_generic_po W=4 L=1
XRp91 sp90 sp91 sky130_fd_pr__res_generic_po W=4 L=1
XRp92 sp91 P92 sky130_fd_pr__res_generic_po W=4 L=1
* 18 NS units: 450 uA, the follower's whole current
* 450 uA on segments a third longer than at 600 uA keeps the step and leaves slow mode
* about 0.5 mW for the step servo. The drive strings take up the longer settling.
* The cascode holds the sink's drain, so the string current does not follow OP. Without
* it the two strings' steps part by 1.5 % over the input range, a gain error of a third
* of an LSB at the end crossings. The loop sinks in the bias cell are cascoded alike.
* 5/0.5 units: about 0.1 V of overdrive, the bottom tap stays above 0.35 V at ss_cold
XMcasp P92 NC sinkp VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=18 m=18
XMsinkp sinkp NS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=18 m=18

* ON string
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
XRn14 sn13 sn14 sky130_fd_pr__res_generic_po W=4 L=1
XRn15 sn14 sn15 sky130_fd_pr__res_generic_po W=4 L=1
XRn16 sn15 N16 sky130_fd_pr__res_generic_po W=4 L=1
XRn17 N16 sn17 sky130_fd_pr__res_generic_po W=4 L=1
XRn18 sn17 sn18 sky130_fd_pr__res_generic_po W=4 L=1
XRn19 sn18 sn19 sky130_fd_pr__res_generic_po W=4 L=1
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
XRn30 sn29 N30 sky130_fd_pr__res_generic_po W=4 L=1
XRn31 N30 sn31 sky130_fd_pr__res_generic_po W=4 L=1
XRn32 sn31 N32 sky130_fd_pr__res_generic_po W=4 L=1
XRn33 N32 sn33 sky130_fd_pr__res_generic_po W=4 L=1
XRn34 sn33 sn34 sky130_fd_pr__res_generic_po W=4 L=1
XRn35 sn34 sn35 sky130_fd_pr__res_generic_po W=4 L=1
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
XRn46 sn45 N46 sky130_fd_pr__res_generic_po W=4 L=1
XRn47 N46 sn47 sky130_fd_pr__res_generic_po W=4 L=1
XRn48 sn47 N48 sky130_fd_pr__res_generic_po W=4 L=1
XRn49 N48 sn49 sky130_fd_pr__res_generic_po W=4 L=1
XRn50 sn49 sn50 sky130_fd_pr__res_generic_po W=4 L=1
XRn51 sn50 sn51 sky130_fd_pr__res_generic_po W=4 L=1
XRn52 sn51 N52 sky130_fd_pr__res_generic_po W=4 L=1
XRn53 N52 sn53 sky130_fd_pr__res_generic_po W=4 L=1
XRn54 sn53 sn54 sky130_fd_pr__res_generic_po W=4 L=1
XRn55 sn54 sn55 sky130_fd_pr__res_generic_po W=4 L=1
XRn56 sn55 N56 sky130_fd_pr__res_generic_po W=4 L=1
XRn57 N56 sn57 sky130_fd_pr__res_generic_po W=4 L=1
XRn58 sn57 sn58 sky130_fd_pr__res_generic_po W=4 L=1
XRn59 sn58 sn59 sky130_fd_pr__res_generic_po W=4 L=1
XRn60 sn59 N60 sky130_fd_pr__res_generic_po W=4 L=1
XRn61 N60 sn61 sky130_fd_pr__res_generic_po W=4 L=1
XRn62 sn61 N62 sky130_fd_pr__res_generic_po W=4 L=1
XRn63 N62 sn63 sky130_fd_pr__res_generic_po W=4 L=1
XRn64 sn63 N64 sky130_fd_pr__res_generic_po W=4 L=1
XRn65 N64 sn65 sky130_fd_pr__res_generic_po W=4 L=1
XRn66 sn65 sn66 sky130_fd_pr__res_generic_po W=4 L=1
XRn67 sn66 sn67 sky130_fd_pr__res_generic_po W=4 L=1
XRn68 sn67 N68 sky130_fd_pr__res_generic_po W=4 L=1
XRn69 N68 sn69 sky130_fd_pr__res_generic_po W=4 L=1
XRn70 sn69 sn70 sky130_fd_pr__res_generic_po W=4 L=1
XRn71 sn70 sn71 sky130_fd_pr__res_generic_po W=4 L=1
XRn72 sn71 N72 sky130_fd_pr__res_generic_po W=4 L=1
XRn73 N72 sn73 sky130_fd_pr__res_generic_po W=4 L=1
XRn74 sn73 sn74 sky130_fd_pr__res_generic_po W=4 L=1
XRn75 sn74 sn75 sky130_fd_pr__res_generic_po W=4 L=1
XRn76 sn75 N76 sky130_fd_pr__res_generic_po W=4 L=1
XRn77 N76 sn77 sky130_fd_pr__res_generic_po W=4 L=1
XRn78 sn77 sn78 sky130_fd_pr__res_generic_po W=4 L=1
XRn79 sn78 sn79 sky130_fd_pr__res_generic_po W=4 L=1
XRn80 sn79 N80 sky130_fd_pr__res_generic_po W=4 L=1
XRn81 N80 sn81 sky130_fd_pr__res_generic_po W=4 L=1
XRn82 sn81 sn82 sky130_fd_pr__res_generic_po W=4 L=1
XRn83 sn82 sn83 sky130_fd_pr__res_generic_po W=4 L=1
XRn84 sn83 N84 sky130_fd_pr__res_generic_po W=4 L=1
XRn85 N84 sn85 sky130_fd_pr__res_generic_po W=4 L=1
XRn86 sn85 sn86 sky130_fd_pr__res_generic_po W=4 L=1
XRn87 sn86 sn87 sky130_fd_pr__res_generic_po W=4 L=1
XRn88 sn87 N88 sky130_fd_pr__res_generic_po W=4 L=1
XRn89 N88 sn89 sky130_fd_pr__res_generic_po W=4 L=1
XRn90 sn89 sn90 sky130_fd_pr__res_generic_po W=4 L=1
XRn91 sn90 sn91 sky130_fd_pr__res_generic_po W=4 L=1
XRn92 sn91 N92 sky130_fd_pr__res_generic_po W=4 L=1
XMcasn N92 NC sinkn VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=18 m=18
XMsinkn sinkn NS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=18 m=18

* speed select
* minimum inverter: SPEED is static, and speedb only holds the link PMOS gates and XMncr
XMspn speedb SPEED VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMspp speedb SPEED VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OP drive string, fast mode only
* A second string hangs on the follower beside the loaded one, with no load of its own,
* and drives every fourth tap of it through a switch. It carries twice the loaded
* string's current on segments of half the resistance, merged between the linked taps
* since nothing else reaches its inner nodes, so its taps sit where the loaded string's
* do and the links carry no current at rest. With 450 uA in both strings the held
* difference settled to 4.4 mV at ss_cold and 5.5 mV at ff_hot (th bench), with 600 uA
* in the drive string to 3.6 mV at ss_cold, and with 900 uA to 2.7 and 2.1 mV. It costs
* fast mode only: in slow mode its sink is off and the switches open. Its top is joined
* to tap 0.
XRdp4 P0 dp4 sky130_fd_pr__res_generic_po W=4 L=2
XRdp8 dp4 dp8 sky130_fd_pr__res_generic_po W=4 L=2
XRdp12 dp8 dp12 sky130_fd_pr__res_generic_po W=4 L=2
XRdp16 dp12 dp16 sky130_fd_pr__res_generic_po W=4 L=2
XRdp20 dp16 dp20 sky130_fd_pr__res_generic_po W=4 L=2
XRdp24 dp20 dp24 sky130_fd_pr__res_generic_po W=4 L=2
XRdp28 dp24 dp28 sky130_fd_pr__res_generic_po W=4 L=2
XRdp32 dp28 dp32 sky130_fd_pr__res_generic_po W=4 L=2
XRdp36 dp32 dp36 sky130_fd_pr__res_generic_po W=4 L=2
XRdp40 dp36 dp40 sky130_fd_pr__res_generic_po W=4 L=2
XRdp44 dp40 dp44 sky130_fd_pr__res_generic_po W=4 L=2
XRdp48 dp44 dp48 sky130_fd_pr__res_generic_po W=4 L=2
XRdp52 dp48 dp52 sky130_fd_pr__res_generic_po W=4 L=2
XRdp56 dp52 dp56 sky130_fd_pr__res_generic_po W=4 L=2
XRdp60 dp56 dp60 sky130_fd_pr__res_generic_po W=4 L=2
XRdp64 dp60 dp64 sky130_fd_pr__res_generic_po W=4 L=2
XRdp68 dp64 dp68 sky130_fd_pr__res_generic_po W=4 L=2
XRdp72 dp68 dp72 sky130_fd_pr__res_generic_po W=4 L=2
XRdp76 dp72 dp76 sky130_fd_pr__res_generic_po W=4 L=2
XRdp80 dp76 dp80 sky130_fd_pr__res_generic_po W=4 L=2
XRdp84 dp80 dp84 sky130_fd_pr__res_generic_po W=4 L=2
XRdp88 dp84 dp88 sky130_fd_pr__res_generic_po W=4 L=2
XRdp92 dp88 dp92 sky130_fd_pr__res_generic_po W=4 L=2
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
* 36 NS units, twice the loaded string; the cascode gate is grounded in slow mode
XMcasdp dp92 ncd sinkdp VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=36 m=36
XMsinkdp sinkdp NS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=36 m=36

* ON drive string, fast mode only
XRdn4 N0 dn4 sky130_fd_pr__res_generic_po W=4 L=2
XRdn8 dn4 dn8 sky130_fd_pr__res_generic_po W=4 L=2
XRdn12 dn8 dn12 sky130_fd_pr__res_generic_po W=4 L=2
XRdn16 dn12 dn16 sky130_fd_pr__res_generic_po W=4 L=2
XRdn20 dn16 dn20 sky130_fd_pr__res_generic_po W=4 L=2
XRdn24 dn20 dn24 sky130_fd_pr__res_generic_po W=4 L=2
XRdn28 dn24 dn28 sky130_fd_pr__res_generic_po W=4 L=2
XRdn32 dn28 dn32 sky130_fd_pr__res_generic_po W=4 L=2
XRdn36 dn32 dn36 sky130_fd_pr__res_generic_po W=4 L=2
XRdn40 dn36 dn40 sky130_fd_pr__res_generic_po W=4 L=2
XRdn44 dn40 dn44 sky130_fd_pr__res_generic_po W=4 L=2
XRdn48 dn44 dn48 sky130_fd_pr__res_generic_po W=4 L=2
XRdn52 dn48 dn52 sky130_fd_pr__res_generic_po W=4 L=2
XRdn56 dn52 dn56 sky130_fd_pr__res_generic_po W=4 L=2
XRdn60 dn56 dn60 sky130_fd_pr__res_generic_po W=4 L=2
XRdn64 dn60 dn64 sky130_fd_pr__res_generic_po W=4 L=2
XRdn68 dn64 dn68 sky130_fd_pr__res_generic_po W=4 L=2
XRdn72 dn68 dn72 sky130_fd_pr__res_generic_po W=4 L=2
XRdn76 dn72 dn76 sky130_fd_pr__res_generic_po W=4 L=2
XRdn80 dn76 dn80 sky130_fd_pr__res_generic_po W=4 L=2
XRdn84 dn80 dn84 sky130_fd_pr__res_generic_po W=4 L=2
XRdn88 dn84 dn88 sky130_fd_pr__res_generic_po W=4 L=2
XRdn92 dn88 dn92 sky130_fd_pr__res_generic_po W=4 L=2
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
* 36 NS units
XMcasdn dn92 ncd sinkdn VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=36 m=36
XMsinkdn sinkdn NS VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=36 m=36

* drive strings' cascode gate
* 1/0.15 and 2/0.15 switches: the line carries only gate charge, and SPEED is static.
* A transmission gate, because NC sits near 1.05 V and the NMOS alone is in weak
* inversion at ss_cold, where it left ncd floating.
XMncs NC SPEED ncd VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMncsp NC speedb ncd VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
cwdp4 dp4 VSS 4f
cwdp8 dp8 VSS 4f
cwdp12 dp12 VSS 4f
cwdp16 dp16 VSS 4f
cwdp20 dp20 VSS 4f
cwdp24 dp24 VSS 4f
cwdp28 dp28 VSS 4f
cwdp32 dp32 VSS 4f
cwdp36 dp36 VSS 4f
cwdp40 dp40 VSS 4f
cwdp44 dp44 VSS 4f
cwdp48 dp48 VSS 4f
cwdp52 dp52 VSS 4f
cwdp56 dp56 VSS 4f
cwdp60 dp60 VSS 4f
cwdp64 dp64 VSS 4f
cwdp68 dp68 VSS 4f
cwdp72 dp72 VSS 4f
cwdp76 dp76 VSS 4f
cwdp80 dp80 VSS 4f
cwdp84 dp84 VSS 4f
cwdp88 dp88 VSS 4f
cwdp92 dp92 VSS 4f
cwdn4 dn4 VSS 4f
cwdn8 dn8 VSS 4f
cwdn12 dn12 VSS 4f
cwdn16 dn16 VSS 4f
cwdn20 dn20 VSS 4f
cwdn24 dn24 VSS 4f
cwdn28 dn28 VSS 4f
cwdn32 dn32 VSS 4f
cwdn36 dn36 VSS 4f
cwdn40 dn40 VSS 4f
cwdn44 dn44 VSS 4f
cwdn48 dn48 VSS 4f
cwdn52 dn52 VSS 4f
cwdn56 dn56 VSS 4f
cwdn60 dn60 VSS 4f
cwdn64 dn64 VSS 4f
cwdn68 dn68 VSS 4f
cwdn72 dn72 VSS 4f
cwdn76 dn76 VSS 4f
cwdn80 dn80 VSS 4f
cwdn84 dn84 VSS 4f
cwdn88 dn88 VSS 4f
cwdn92 dn92 VSS 4f
.ends shift
