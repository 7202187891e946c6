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
Same with 40/0.35 pairs and 600 uA strings (the design as  55
landed)
========================================================== ====================

With 20/0.35 pairs the wrong samples sit at the ends of the range. With the
40/0.35 pairs that landed, codes away from the middle read up to 3 toward
mid-scale, because the larger pair gates slow the strings further. The 20/0.35
pairs were not kept because they halve the folder gain (doc/notes, strings and
folders settling). Two causes are measured and open, each with its own note: the
strings settle too slowly for the outer crossings (about 9 mV at the fine strobe
at boundaries 2 and 62 in the levels bench), and the end interpolations take a
quarter of their position from outer dummies that have a neighbour on one side
only. The last figure is from the convert bench in a rehearsal of the CI run on a
fresh clone of this landing.
