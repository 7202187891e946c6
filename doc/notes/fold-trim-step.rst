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
