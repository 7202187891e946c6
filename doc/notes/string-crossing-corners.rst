String crossings over corners
=============================

The bias loop sets the string step from the reference span seen through two
replica followers, so a tap step is the span over 64 times the replicas' gain
times a fixed ratio set by the loop resistor. The crossings sit on their ladder
taps only while the hold gain (held input difference to OP - ON) keeps that
ratio to the replicas' gain. The row string_crossing asks for 3 mV at the end
crossings, about 0.8 % of the 375 mV that boundary 2 sits from mid-scale, at
every corner. The CI run of the schematic read 0.61, 6.41 and 10.27 mV at tt,
ss_cold and ff_hot, with the strings long at both other corners.

Where the hold gain goes
------------------------

We split the hold gain into its parts with small decks outside the benches
(schematic, no mismatch): an operating point of the followers on the real
strings and bias cell for the followers' own gain, an AC run of one hold
capacitor into its follower gate for C/(C + Cp), and the th cell with its
strings and bias at 40 ns a cycle for the hold gain with every phase settled.
The levels bench then gave the rest, read at its third fine strobe.

================================ ====== ======= ======
Part                             tt     ss_cold ff_hot
================================ ====== ======= ======
follower gain, gates near 1.2 V  0.855  0.852   0.854
replicas' gain (span 0.4 V)      0.857  0.856   0.852
gate over plate, phases settled  0.870  0.874   0.851
plates at the end of the track   0.999  0.981   1.000
gate over plate, levels bench    0.859  0.848   0.835
hold gain, levels bench          0.733  0.721   0.711
================================ ====== ======= ======

The followers and the replicas agree to a few tenths of a percent at every
corner. Replicas at the followers' gate level would copy the followers' gain
there, which is 0.3 % and 0.4 % below the replicas' at tt and ss_cold and 0.2 %
above it at ff_hot. That would lengthen the strings at ff_hot, so the replicas'
level is not the cause, and we left it. Three things in the sample-and-hold
move the hold gain instead:

- The MIM corner. Cp is about 78 fF against 0.5 pF, mostly the followers'
  gate-drain overlap (about 35 fF) and the VB switches (about 22 fF), and it
  does not follow the MIM's corner. The low cap corner at ff_hot takes C/(C + Cp)
  down by 2.2 %. No DC loop can copy that.
- The plate track at ss_cold. The mux and the input switches leave the plates
  1.9 % short of the input when TRKE falls, because the track is only 1.56 ns
  there.
- The bottom-plate timing. TRKE leads TRK by only 85 to 130 ps, and trkeb needs
  about as long to turn the VB switches off. Whatever the plates do before then
  is lost to VB. With ideal phases the th cell lost 0.1 % at a 150 ps lead, 0.7
  to 1.5 % at 100 ps and 6 % at 50 ps. In the levels bench it cost 1.2 % at tt
  and ss_cold and 1.8 % at ff_hot.

Attempts
--------

Every figure below is string_crossing from the levels bench on the schematic
(worst of boundaries 2, 18, 34, 50 and 62), and pair_headroom from the same
runs.

================================================= ====== ======= ====== ========
Design                                            tt     ss_cold ff_hot headroom
================================================= ====== ======= ====== ========
As landed, loop resistor 4 x 83.65 um (CI run)    0.61   6.41    10.27  0.208 V
Attempt 1, loop resistor 4 x 84.85 um             5.54   0.55    4.30   0.200 V
Attempt 2, plate phases after the VB switches     3.76   3.75    2.39   0.233 V
================================================= ====== ======= ====== ========

The first attempt only moved the loop resistor, so that the strings are short
at tt and long at ff_hot by about the same amount. The resistor also sets the
level that VB stands on, and the 1.4 % less loop current lowered OP by about
13 mV, which put the ss_cold tails exactly on their 0.2 V limit.

The second attempt changes the th cell so that the plates stop tracking only
after the VB switches are off. The input switches and the plate short now follow
a NOR of TRKE and a copy of TRK two stages late (trkc), and its inverse. At the
end of the track they open about 0.3 ns after TRK at tt, well behind trkeb. At
the start of the track they close with TRKE, about 0.1 ns before TRK, which
gives the plates at ss_cold a little more of the track than before (0.992 of the
input at the end of the track instead of 0.981). The hold gain rose to 0.739,
0.731 and 0.723 at tt, ss_cold and ff_hot.

The pedestal compensation then had to follow. Its trkd now falls one stage after
the plate switches open, when the plates no longer reach the inputs, so every
femtofarad of it counts. With the old 3.5 um capacitors the gates sat about
0.13 V lower in hold at tt. With 2.5 um ones (about 14 fF) they sit within 10 mV
of their old level at tt and 60 mV higher at ss_cold, where the old timing had
left them lowest. The ss_cold tails then rise from 0.208 to 0.233 V, and the
followers keep 0.40 V across them at the top of the range there.

The loop resistor (now 4 x 83.93 um) was set again from short runs of boundary
2 alone (the levels bench cut to one input) at the three corners, to centre
them. The level resistor under VB grew by 1 %, 0.6 % more than the loop
resistor, which lifts OP by about 7 mV and keeps the tt tails where they were.

The second design is kept. With it the other rows of the levels, th and bias
benches stay met (schematic, one run of each bench at each corner on this
design):

==================================== ======= ======= ======= ===============
Row                                  tt      ss_cold ff_hot  Was (CI run)
==================================== ======= ======= ======= ===============
string_crossing (levels)             3.76 mV 3.75 mV 2.39 mV 0.61/6.41/10.27
pair_headroom (levels)               0.338 V 0.233 V 0.513 V 0.348/0.208/0.576
hold_history (levels)                0.02 mV 0.39 mV 0.05 mV 0.03/0.35/0.05
hold_linearity (th)                  0.66 mV 2.49 mV 1.59 mV 0.76/1.78/1.72
hold_settling (th)                   1.24 mV 2.87 mV 2.72 mV 0.74/2.75/2.13
bias_stability (bias)                69.0    65.8    69.6    69.1/65.9/69.6
reset_wait (bias)                    1665 ns 2354 ns 1534 ns 1662/2353/1531
speed_wait (bias)                    565 ns  578 ns  591 ns  565/577/591
==================================== ======= ======= ======= ===============

The mux rows read within 0.004 mV at every corner, as before. The th bench lost
margin on two rows. Its ideal phases raise TRK and TRKE together, so the plates
gain nothing from TRKE at the start of the track there, and the plate short (its
PMOS on trkl) probably costs some of the track, because it now stays on one
stage after the input PMOS closes.

What is left
------------

string_crossing is still missed by 0.76 mV, at boundary 62 at tt (strings
short) and boundary 2 at ss_cold (strings long). The two corners sit 7.5 mV
apart at their worse ends, so no loop resistor brings both under 3 mV. The two
ends of one corner also differ (3.33 and 3.76 mV at tt, 3.75 and 2.96 mV at
ss_cold). In the short runs the two strings' steps differed at the strobe by up
to 1 % at ss_cold, which may be the end overshoot that the settling note left
unexplained. The part that the loop cannot follow at all is the MIM corner in
C/(C + Cp), 2.2 % between tt and ff_hot. Halving it needs Cp/C near 8 %, and
the followers' overlap (about 35 fF) and the VB switches (about 22 fF) leave
that out of reach at 0.5 pF.
