Operating levels
================

The plan set the levels of the signal chain at the slow and cold corner (ss,
1.62 V, -40 C). The ``levels`` bench holds a DC input through the mux and the
sample-and-hold, clocks the hold from the real clock generator, and reads the
chain at the third fine strobe with the four folders, the interpolator and the
comparators on the strings. The figures below are from that bench on the
schematic at tt (``signoff sim signoff/adc.toml levels --corner tt``, 2026-12-21,
with the strings at 600 uA). The ss_cold column of the earlier landing no longer
applies, because the strings now have 92 segments; the CI run of each landing
prints the bench at every corner.

================================= ============= ======= =====================================
Node                              Plan          tt      Note
================================= ============= ======= =====================================
VB                                about 1.25 V  0.94 V  lowered, see below
follower gates in hold            VB +- 0.2 V   1.04 V  mid-scale
OP in hold                        VB - 0.2 V    1.15 V  native Vgs is about -0.1 V at tt
pair gates at a crossing          OP - 46 seg.  0.92 V  boundary 34
pair tail (40/0.35 LVT pair)      >= 0.2 V      0.30 V  folder 0, pair 2
string bottom                                   0.57 V  headroom of the cascoded NS sinks
follower drain-source at full     >= 0.3 V      0.49 V
scale
sample-and-hold gain                            0.79    C/(C+Cp) times the follower gain
================================= ============= ======= =====================================

VB sits near 0.94 V, not 1.25 V, because the switch charge lifts the follower
gates about 0.1 V above VB in hold, and at 1.25 V the followers reached triode at
ss_cold in the first landing. OP and ON sit above the follower gates, because the
native device's threshold is negative.

At the strobe the end crossings (boundaries 2 and 62) are about 9 mV from their
ladder taps and the middle one 0.7 mV (``cross_err_mv``), because the strings have
not settled yet (doc/notes). The row string_crossing stands in the pending list.
