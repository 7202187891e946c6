Folding amplifier: neighbouring pairs stretch the trim step
===========================================================

The first fold netlist used I_u = 2 uA (bit b of 2^(b+1) NU units) and R_s = 1.19 kohm
with about 100 uA a pair. In the trim bench at tt a code moved a middle pair's
crossing by 4 to 6 mV, not 2.4 mV, and pairs sat 17 to 27 mV from their taps before
trim. A pair's neighbours in its folder cross 200 mV away, and with 60 mV of
degeneration (R_s times the half tail) they still carried 4 to 6 uA on their off
side. Their slope cancelled about 60 % of the trimmed pair's transconductance, so
the folder gain fell to about 1 and every horizontal shift of the pair was
amplified by 1/(1 - 0.6).

We moved the trim current into the DAC (bit b of 2^(b+2) NU units, I_u = 4 uA,
half tails of 4 NT units) and cut R_s to 434 ohm, which halves the degeneration.
The folder gain at a crossing is now about 2.3 and the stretch about 1.35 for a
pair with a neighbour on both sides. It is smaller for a pair with one neighbour
(pair 0 of folders 0 to 2, pair 3 of folders 1 to 3), which sees about 1.15, so
with one R_s the step of an end pair is about 15 % below that of a middle pair.
That spread is larger than the 2.27 to 2.5 mV window of the step, and it grows when
hot because the weak-inversion tails of the neighbours widen. It is still open.

Slow-mode degeneration
----------------------

SPEED divides the pair currents by 4, and with R_s simply four times longer in slow
mode the pairs sat nearer weak inversion there, so the neighbours cancelled less of
a pair's slope: eta was 0.60 fast and 0.44 slow in the trim bench at tt. The codes
are searched in fast mode and kept in slow mode, and a code only cancels a pair's
offset in both modes if both are stretched by the same 1/(1 - eta). We lengthened
the middle segment of R_s, which the SPEED switch shorts in fast mode. Trim bench,
schematic, one run a row:

=============================== ================ ================ ==============
Slow R_s over fast R_s          eta fast / slow  eta fast / slow  crossings at
                                at tt            at ss_cold       ff_hot
=============================== ================ ================ ==============
4 (1.74 kohm)                   0.597 / 0.443    not run          lost
7 (3.04 kohm)                   0.597 / 0.701    not run          not run
5.8 (2.52 kohm)                 0.597 / 0.578    0.435 / 0.406    lost
6 (2.60 kohm), kept             0.597 / 0.596    0.435 / 0.423    not run
=============================== ================ ================ ==============

The slow-mode step is now longer than the fast one (8.6 against 5.1 mV at tt),
because I_u R_s is 1.5 times the fast-mode product. Only the step servo can bring
the step of both modes to the same target.
