Pair tail headroom at ss_cold: attempts
=======================================

A folding pair's tail node sits at its gates less the pair's gate-source voltage,
and its gates sit 46 segments below OP and ON at the pair's own crossing. At
ss_cold the native followers' shift falls from about +0.06 V at tt to -0.03 V,
so with VB set from a fixed level the tails fell to about 0.16 V there, under
the 0.2 V that the LVT pairs and their tail units need. The levels bench prints
the tail of the pair that crosses at each boundary it reads (tail_k2 to
tail_k62) and the lowest of them (tail_min_v). Every figure below is from the
schematic and the levels bench.

=============================================================== ======= ======= =======
Attempt                                                         tt      ss_cold ff_hot
=============================================================== ======= ======= =======
Design as landed: VB a poly level of loop current, buffered     0.30 V  0.16 V
Followers' and replicas' bodies on the substrate; VB a native   0.30 V  0.16 V
diode above the level at the followers' current density
The level 0.1 V higher (five 1/109 segments at 50 uA)           0.36 V  0.22 V
Strings at 450 uA on 1 um segments, loop resistor 4 x 83.65 um  0.38 V  0.23 V  0.61 V
=============================================================== ======= ======= =======

The second row is the first attempt. The native device is drawn without a well
of its own, so its body is the substrate and the schematic now ties it to VSS,
in the th followers and in the bias cell's replicas alike. That lowered the
held gain from 0.78 to 0.74 at tt and to 0.72 at ss_cold, and the loop's
replicas lost less gain than the followers, so the string step came out 2.3 %
long and the end crossings 8.8 mV out at tt. The native diode did not raise
the tails at ss_cold, because the follower gates do not sit at VB in hold: the
switch charge that the pedestal compensation leaves takes them 0.05 V below VB
at tt and 0.13 V below it at ss_cold, and that difference, not the followers'
shift, now sets OP there (OP 1.11 V at tt, 1.01 V at ss_cold).

The second attempt raised the level by 0.1 V. OP and ON then sit at 1.18 V in
hold at tt and 1.08 V at ss_cold, and at the top of the range the followers
keep 0.40 V across them at ss_cold. The native diode still carries the
followers' shift over corners, so the level sets OP rather than VB. The tails
meet 0.2 V at every corner in the last row, which is the design as it stands
(levels bench, schematic, no mismatch). The row pair_headroom holds it.
