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
(the design as landed)
========================================================== ====================

With 20/0.35 pairs the wrong samples sat at the ends of the range. The 20/0.35
pairs were not kept because they halve the folder gain (doc/notes, strings and
folders settling).

The last two rows are runs of the convert bench at tt while working
(``signoff sim signoff/adc.toml convert --corner tt``). With the drive strings
every wrong sample is one code off. In the last run the wrong levels between 6
and 26 read one high, those between 33 and 61 one low, and level 1 reads 0. Setting the loop resistor right put
the crossings on their taps at the strobe in the levels bench, but it also
removed a static error that had pushed the end codes the other way, so the count
rose to 40 while every wrong sample still reads toward mid-scale. What remains is
the folder outputs' lag at the fine strobe, about 0.65 LSB at boundary 14 in a
step run (doc/notes, strings and folders settling), and the end interpolations,
which take a quarter of their position from outer dummies with a neighbour on one
side only (boundaries 1 and 63 sit 0.37 LSB up and 0.25 LSB down in a DC run).
Moving those two dummies two boundaries outward was tried in the DC run and
bent the folds of both end folders by up to 0.5 LSB, so it was dropped.
