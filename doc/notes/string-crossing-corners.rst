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
capacitor into its follower gate for C/(C + Cp), and the th cell with the mux,
strings and bias at 40 ns a cycle for the hold gain with every phase settled.
The levels bench then gave the rest, read at its third fine strobe.

================================ ====== ======= ======
Part                             tt     ss_cold ff_hot
================================ ====== ======= ======
follower gain, gates near 1.2 V  0.855  0.853   0.854
replicas' gain (span 0.4 V)      0.857  0.856   0.852
gate over plate, phases settled  0.870  0.874   0.851
plates at the end of the track   0.999  0.981   1.000
gate over plate, levels bench    0.859  0.848   0.835
hold gain, levels bench          0.733  0.721   0.711
================================ ====== ======= ======

The followers and the replicas agree to a few tenths of a percent at every
corner, and moving the replicas' gates to the followers' level changes their
gain by -0.2 % at tt and ss_cold and +0.2 % at ff_hot. That would lengthen the
strings at ff_hot, so the replicas' level is not the cause, and we left it.
Three things in the sample-and-hold are:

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

========================================================= ====== ======= ====== ========
Design                                                    tt     ss_cold ff_hot headroom
========================================================= ====== ======= ====== ========
As landed, loop resistor 4 x 83.65 um (CI run)            0.61   6.41    10.27  0.208
1. Loop resistor 4 x 84.85 um, centred over the corners   5.54   0.55    4.30   0.200
========================================================= ====== ======= ====== ========

The first attempt only moved the loop resistor, so that the strings are short
at tt and long at ff_hot by about the same amount. The resistor also sets the
level that VB stands on, and the 1.4 % less loop current lowered OP by about
15 mV, which put the ss_cold tails exactly on their 0.2 V limit.
