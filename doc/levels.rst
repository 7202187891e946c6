Operating levels
================

The plan set the levels of the signal chain at the slow and cold corner (ss,
1.62 V, -40 C). The ``levels`` bench holds a DC input through the mux and the
sample-and-hold, clocks the hold from the real clock generator, and reads the
chain at the third fine strobe with the four folders, the interpolator and the
comparators on the strings. The figures below are from that bench on the
schematic in the CI rehearsal of this landing, without mismatch.

================================= ============= ======= ======= ======= ==============================
Node                              Plan          tt      ss_cold ff_hot  Note
================================= ============= ======= ======= ======= ==============================
VB                                about 1.25 V  1.25 V  1.32 V  1.19 V  a native diode above a poly
                                                                        level, so OP tracks
follower gates in hold            VB +- 0.2 V   1.17 V  1.25 V  1.13 V  mid-scale
OP and ON in hold                 VB - 0.2 V    1.14 V  1.10 V  1.25 V  mid-scale
pair gates at a crossing          OP - 46 seg.  0.93 V  0.89 V  1.05 V  boundary 34
pair tail (40/0.35 LVT pair)      >= 0.2 V      0.34 V  0.23 V  0.51 V  lowest of five boundaries
string bottom                                   0.58 V  0.53 V  0.70 V  the cascoded NS sinks' drain
follower drain-source at full     >= 0.3 V      0.53 V  0.40 V  0.59 V
scale
sample-and-hold gain                            0.738   0.729   0.723   held difference to OP - ON
================================= ============= ======= ======= ======= ==============================

At the strobe the worst crossing sits 3.62, 4.50 and 2.52 mV from its ladder tap
at tt, ss_cold and ff_hot (``cross_err_mv``, boundaries 2 and 62 at the ends).
The loop resistor copies a fixed ratio of hold gain to the replicas' gain, and
the hold gain moves with the MIM corner and the plates' track, which the replicas
cannot copy (doc/notes, string crossings over corners). The row string_crossing
stands in the pending list. Through the mux, as calibration sees them, the end
crossings sit 0.98, 8.34 and 4.50 mV out (``cal_cross_err_mv``), which the pairs'
trim takes up.
