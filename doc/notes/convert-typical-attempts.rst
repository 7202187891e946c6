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

At the pins' scale
------------------

The references now reach the pins through 2 ohm instead of 20, so the span at the
pins is within 0.3 % of 400 mV. The design as landed before read 21 wrong samples
there, every one toward mid-scale. The runs below are convert runs at tt while
working, one run folder a variant, schematic.

========================================================== ====================
Variant                                                    Wrong samples of 68
========================================================== ====================
Design as landed before, references through 2 ohm          21
The same with time steps up to 1 ns instead of 0.2 ns      19 (levels 3 and 8
                                                           differ; not kept)
Native bodies on VSS, VB diode, 450 uA strings, comparator 61
trim, folder outputs released 0.2 ns into the hold
Same without the comparators' gate switches                56
Same with 600 uA strings as well                           54
Folder outputs released about 1.2 ns into the hold         54
(the design as it stands)
Same, released about 1.8 ns into the hold                  50
Same as the design, gate switches 8 um instead of 16 um    48
Both of the last two                                       47
Same as the design with the earlier clock generator        36
========================================================== ====================

Every wrong sample still reads toward mid-scale, by up to two codes at the ends.
The later release and the narrower switches each help, but each breaks a row of
its own: the window to the strobe falls under 1.8 ns at ss_cold, and with 8 um
switches the comparator trim leaves up to 7.2 mV at ss_cold (doc/notes,
comparator trim). The earlier clock generator released the folder outputs about
1.9 ns into the hold and strobed 1.86 ns later, but with the trimmed comparators
its tracking resumed 0.29 ns before a 1 mV decision at ss_cold. The gap between 21
and 36 lies in the front end's other changes (followers' bodies, strings at
450 uA, interpolation switches, comparator load) and has not been split further.
