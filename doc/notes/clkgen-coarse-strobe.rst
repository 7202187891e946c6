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
