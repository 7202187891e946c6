Operating levels
================

The plan set the levels of the signal chain at the slow and cold corner (ss,
1.62 V, -40 C). The ``levels`` bench holds a DC input through the mux and the
sample-and-hold, clocks the hold from the real clock generator, and reads the
chain at the third fine strobe with the four folders, the interpolator and the
comparators on the strings. The figures below are from that bench on the
schematic at tt in a rehearsal of the CI run (2026-12-21, with the drive strings
and the loop resistor of this landing). The CI run of each landing prints the
bench at every corner.

================================= ============= ======= =====================================
Node                              Plan          tt      Note
================================= ============= ======= =====================================
VB                                about 1.25 V  0.98 V  lowered, see below
follower gates in hold            VB +- 0.2 V   1.08 V  mid-scale
OP in hold                        VB - 0.2 V    1.13 V  native Vgs is about -0.05 V at 1.2 mA
pair gates at a crossing          OP - 46 seg.  0.91 V  boundary 34
pair tail (40/0.35 LVT pair)      >= 0.2 V      0.32 V  folder 0, pair 2 (0.16 V at ss_cold)
string bottom                                   0.56 V  headroom of the cascoded NS sinks
follower drain-source at full     >= 0.3 V      0.50 V
scale
sample-and-hold gain                            0.78    C/(C+Cp) times the follower gain
================================= ============= ======= =====================================

VB sits near 1.0 V, not 1.25 V, because the switch charge lifts the follower
gates about 0.1 V above VB in hold, and at 1.25 V the followers reached triode at
ss_cold in the first landing. OP and ON sit above the follower gates, because the
native device's threshold is negative. In fast mode the followers carry the drive
strings too (1.2 mA), which puts OP about 50 mV lower than in slow mode. At ss_cold
the pair tail sits at 0.16 V in the same bench, under the plan's 0.2 V, which the
corners still have to answer.

At the strobe every crossing sits within 0.35 mV of its ladder tap at tt and
0.72 mV at ss_cold (``cross_err_mv``). At ff_hot the end crossings sit 6.8 mV
out, because the loop resistor copies a fixed ratio of hold gain to replica gain
and the hold gain falls to 0.75 there. The row string_crossing stands in the
pending list for that corner.
