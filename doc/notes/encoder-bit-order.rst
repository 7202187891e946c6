Encoder: fine position counted from the wrong comparator
========================================================

The first converter run read every fold backwards (codes falling through each
group of sixteen levels). The encoder assumed that comparators 14 and 15 alone
read one below the range, so that the ones filled from comparator 0. The
comparators between folder 3 and the inverted folder 0 (15, 0 and 1) see both
folders positive below the range and fall at boundaries -1, 0 and 1, so below
the range comparators 14, 15, 0 and 1 read one, and from boundary 2 the ones fill
from comparator 2.

Fix: the encoder rotates the fine word to start at comparator 2 and adds two to
the position, and doc/cells.rst now states the comparators' states below the
range. An Icarus check over inputs from 5 LSB below to 5 LSB above the range,
with coarse errors of up to three codes near each fold edge, read every code.
