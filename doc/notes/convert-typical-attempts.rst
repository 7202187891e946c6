Converter at typical with every trim at 1000: attempts
======================================================

The convert bench runs a 64-level staircase and four overrange levels at
160 MS/s and tt with every trim code at 1000, and counts the samples whose code
differs from the level's. The row allows none. Every figure below is from the
schematic and from that bench.

========================================================== ====================
Attempt                                                    Wrong samples of 68
========================================================== ====================
First converter: five pairs a folder, 68-segment strings   37 (CI), 39 (KLU and
                                                           xtrtol = 3)
Outer dummies, cascoded string sinks, split centring       66
current, balanced DEC leg
Folder outputs shorted during track, fine strobe and hold  13 to 18 with
end 0.6 to 0.9 ns later, range comparators, 8/4 tail units 20/0.35 pairs
Same with 40/0.35 pairs and 600 uA strings                 55
Drive strings beside the loaded strings in fast mode       32
Same, loop resistor set to the measured hold gain ratio    40
Folder outputs equalized until about 1.7 ns into the hold  9
Same with cascodes at the folder outputs                   20
Release from 1.3 to 2.4 ns into the hold, either coarse    7 to 22
strobe, no cascodes
The same releases with cascodes                            20 to 30
Release at 1.9 ns, coarse comparators decide 0.95 ns into  7
the hold and reset in the track
Pedestal compensation on the th plates, VB raised, loop    4 (also 4 in CI)
resistor 4 x 81.0 um (the design as landed)
========================================================== ====================

With 20/0.35 pairs the wrong samples sat at the ends of the range. The 20/0.35
pairs were not kept because they halve the folder gain (doc/notes, strings and
folders settling).

The rows from the drive strings on are runs of the convert bench at tt while
working (``signoff sim signoff/adc.toml convert --corner tt``), one run folder a
variant. With the drive strings every wrong sample was one code off. In the run
that read 40 the wrong levels between 6 and 26 read one high, those between 33
and 61 one low, and level 1 read 0. Setting the loop resistor right put
the crossings on their taps at the strobe in the levels bench, but it also
removed a static error that had pushed the end codes the other way, so the count
rose to 40 while every wrong sample read toward mid-scale. What remained then was
the folder outputs' lag at the fine strobe, about 0.65 LSB at boundary 14 in a
step run (doc/notes, strings and folders settling), and the end interpolations,
which take a quarter of their position from outer dummies with a neighbour on one
side only (boundaries 1 and 63 sit 0.37 LSB up and 0.25 LSB down in a DC run).
Moving those two dummies two boundaries outward was tried in the DC run and
bent the folds of both end folders by up to 0.5 LSB, so it was dropped.

The late release of the folder outputs, the runs behind it and what is left are in
doc/notes, strings and folders settling. In the design as landed the wrong levels
in that run are 1, 5, 40 and 62, and in the CI rehearsal 1, 5, 60 and 62, each one
code away from mid-scale. The static errors of a DC run (boundaries 1 and 63 at +0.37
and -0.25 LSB, boundaries 33 to 61 at +0.06 to +0.24 LSB) add to the shifts that
remain in the hold at the ends and in the upper half. Moving folder 3's lower and folder
0's upper dummy one segment outward was tried again in a DC run: boundaries 1 and
63 went to -0.16 and +0.29 LSB, but folder 3's crossing at 14 moved by 0.47 LSB
and folder 0's at 50 by -0.24 LSB, so it was dropped as before.
