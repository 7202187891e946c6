Clock generator: coarse strobe a period late
============================================

The first coarse-strobe delay used six long-channel inverters, each loaded by a
20 fF MIM capacitor. Each stage took about 1 ns, so the delayed clock arrived a
whole period late and the AND with the clock strobed 0.2 ns after the next rising
edge instead of 1.2 ns after this one. The same bench also showed that the hold
extension of four long-channel stages gave 640 ps instead of 375 ps.

Fix: eight 0.5/0.5 um inverters without capacitors for the coarse strobe (1.5 ns
at tt), and two long plus two short stages for the hold extension (hold 3.52 ns at
tt). The plain chains still move with the corner: the hold is 3.80 ns at ss_cold,
which is listed as unmet.

Coarse strobe in slow mode
--------------------------

After calibration the stair bench read level 54 as code 24 in slow mode (level
55 in earlier runs). A short deck at tt with the stair run's trim codes, SPEED
low from the start and levels 50 to 57, showed the coarse word: the comparator
at boundary 48 read low up to level 56. STBC was ZB, about 1.5 ns into a
slow-mode hold, and without the drive strings the coarse taps had covered only
about two thirds of the held step by then, so that boundary sat near 56. The fine
position corrects a coarse error of under half a fold, and from level 56 on the
correction went the wrong way.

STBC is now ZB and KE, so the coarse and range comparators decide when EQ is
released, about 1.3 ns into the hold in fast mode and 3.7 ns in slow mode. In the
same deck the coarse word was right from level 50 on and no level read far off.
KE gained the gates of a two-input NAND, and at ss_cold that moved the release
of EQ by about 60 ps (settling_window 1.826 ns against 1.883 ns before, clkgen
bench). A comparator fed with 1 mV then decided 0.09 ns after the slow-mode hold
ended at ss_cold (decision_margin_slow -0.088 ns, 0.065 ns before), so the
decision delay that ends the hold got 60 kohm more poly in slow mode, shorted by
a transmission gate in fast mode.

======================== ============ ============ ============
clkgen bench, schematic  tt           ss_cold      ff_hot
======================== ============ ============ ============
settling_window          2.202 ns     1.825 ns     2.336 ns
decision_margin          0.451 ns     0.404 ns     0.095 ns
decision_margin_slow     1.438 ns     1.467 ns     1.071 ns
hold_time                4.420 ns     4.794 ns     4.320 ns
track_time               1.830 ns     1.460 ns     1.930 ns
======================== ============ ============ ============

The transmission gate's own resistance and junctions lengthen the fast-mode
hold by about 0.1 ns. At the crossed corner with slow transistors and the
passives low, where the slow-mode margin was -0.20 ns, it is now 0.54 ns
(crossed configuration, clkgen bench).
