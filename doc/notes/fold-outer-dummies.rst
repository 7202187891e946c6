Folding amplifier: one-sided neighbours and the centring pair
=============================================================

With five pairs a folder, the end pairs of every folder had a neighbour on one side
only. A DC run of the strings, the four folders and the interpolator at tt, with
the followers replaced by ideal sources and every trim at 1000, put the end
crossings 1.1 to 1.9 LSB from their boundaries (k = 2 read 3.43, k = 62 read 60.36)
and the middle crossings up to 1.1 LSB off. A neighbour one pair spacing away
(about 155 mV at the pair) still carries several percent of its tail on its weak
side, and only a neighbour on the other side cancels it.

Each folder now has two outer dummy pairs one spacing beyond its end pairs, on
strings of 92 segments, and the same DC run put every trimmed crossing within
0.3 LSB of its boundary.

The same run showed that the folders whose centring pair hung on the OP string
had their end crossings 0.3 LSB further out than the others. A centring pair's
tail node follows its on-gate, so it moved with the input, and the output
conductance of the tail units turned that into a current that shifted the end
crossings of the folder in the same direction. The centring current is now split
into two halves, one on the top tap of each string, whose tail movements cancel.

Every pair's total current also followed its tail node. The tail units (2/1 NT
devices and 1/4 NU devices) gave about 8 uA/V, and the switched pairs' tails sit
0.4 to 0.65 V depending on their on-gate, so the pairs' currents spread by 1.8 %
and the crossings of pairs 1 and 3 sat 0.1 to 0.3 LSB above those of pairs 0 and
2. The NT unit is now 8/4 instead of 2/1, the same overdrive at four times the
length, which brought the crossings of boundaries 2 to 47 within 0.16 LSB in the
same DC run. Boundaries 48 to 61 still sit 0.2 to 0.4 LSB high there.

The outer dummies themselves have a neighbour on one side only, so folder 3's
lower dummy (k = -2) and folder 0's upper dummy (k = 66) sit about 1.8 LSB
inward (3 LSB with 20/0.35 pairs). The interpolated boundaries 1 and 63 take a
quarter of their position from them, and the DC run with 40/0.35 pairs puts them
at 1.38 and 62.73. This is open. Giving those two dummies an outer neighbour
needs strings of 100 segments and two more pairs.
