Operating levels
================

The plan set the levels of the signal chain at the slow and cold corner (ss,
1.62 V, -40 C). The ``levels`` bench holds a mid-scale input through the mux and
the sample-and-hold and reads the chain in hold. The figures below are from that
bench on the schematic, from the CI run of ``signoff run signoff/adc.toml`` on
2026-12-20 at tt and ss_cold.

================================= ============= ======= ======= =====================================
Node                              Plan          tt      ss_cold Note
================================= ============= ======= ======= =====================================
VB                                about 1.25 V  0.98 V  1.05 V  lowered, see below
follower gates in hold            VB +- 0.2 V   1.09 V  1.12 V  mid-scale, both sides within 25 mV
OP, ON in hold                    VB - 0.2 V    1.21 V  1.12 V  native Vgs is about -0.1 V at tt
pair gates at a crossing          OP - 212 mV   1.04 V  0.96 V
pair tail (8/0.5 LVT, 100 uA)     >= 0.2 V      0.35 V  0.24 V
string bottom                                   0.74 V  0.66 V  headroom of the NS sinks
follower drain-source at full     >= 0.3 V      0.44 V  0.33 V
scale
sample-and-hold gain                            0.79    0.80    C/(C+Cp) times the follower gain
================================= ============= ======= ======= =====================================

Two levels differ from the plan. VB sits near 1.0 V, not 1.25 V, because the
switch charge lifts the follower gates 0.1 to 0.15 V above VB in hold, and at
1.25 V the followers reached triode at ss_cold. OP and ON sit above the follower
gates, not below, because the native device's threshold is negative. The pair
tails keep 0.24 V at ss_cold, above the 0.2 V that the LVT tail sinks need.

The hold gain of 0.79 is taken into the bias loop, which sets the string step
from the reference span through replica followers, so the crossings land on
their ladder taps: the largest systematic crossing error over boundaries 2, 18,
34, 50 and 62 is 1.5 mV at tt, 3.2 mV at ss_cold and 13.0 mV at ff_hot
(``cross_err_mv``). The corner figures are step errors that the trim has to
absorb; they are listed as unmet in ``signoff/pending``.
