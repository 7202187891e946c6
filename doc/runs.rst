Long runs
=========

Two transistor runs are too long for CI and run as make targets on the
configuration ``runs/longruns.toml``, which simulates the same cells and decks.

``make stair CORNER=tt`` runs the stair bench of the converter's configuration,
which CI also runs at every corner over two mismatch samples (the README gives
the figures and the run time of a CI rehearsal, and signoff/pending the cost of a
run as stair_cost). It calibrates the
converter from a settled start with the inputs at 0 V, runs a 64-level staircase at 160 MS/s, lowers SPEED, waits 1 us
and runs the staircase again at 40 MS/s, for two mismatch samples. It prints the
figures of the locked stair rows. One run simulates about 3.7 us of the whole
converter.

``make powerup`` ramps the supply in 100 ns, keeps RST_N low for the published
2.5 us, then calibrates and converts eight levels at ss_cold.

``make cost`` runs the cost bench, a short converter run with a fast stretch,
the wait after SPEED falls and a slow stretch, and prints CPU seconds a simulated
microsecond of each (doc/notes, cost of the whole-converter runs).

Results
-------

One stair run at tt without mismatch (``signoff sim runs/longruns.toml stair
--corner tt --samples 0``) ran on the converter with the comparators' offset trim,
the 99-cycle controller and the clock generator that released the folder outputs
0.2 ns into the hold, before the release was moved to about 1.2 ns. It took 52
CPU-minutes on a machine shared with four to seven other simulations. Its deck did
not yet echo the comparator codes, so its post stopped there; the figures below are
the post's own functions run on its capture afterwards.

============================== ===============================================
Figure                         Run at tt, no mismatch, schematic
============================== ===============================================
calibration cycles             96
pair trim codes, crossing 0-15 8 11 11 11 7 14 12 12 2 6 2 2 3 4 2 3
fast staircase                 27 codes missing, 5 samples out of order
slow staircase                 21 codes missing, 2 samples out of order
============================== ===============================================

The pair codes run from 14 near the bottom of the range to 2 near the top without
any mismatch, so the search was correcting systematic errors of several steps,
the same lag toward mid-scale that the convert bench shows.

A second run at tt without mismatch was made on the converter with EQ released
about 1.2 ns into the hold and the deck echoing the comparator codes, before the
slow-mode R_s was made six times the fast one. It took about 54 CPU-minutes on a
machine shared with three to six other simulations, and the post printed its
figures itself.

============================== ===============================================
Figure                         Second run at tt, no mismatch, schematic
============================== ===============================================
calibration cycles             99
pair trim codes, crossing 0-15 11 11 11 11 10 10 8 8 8 6 6 6 5 3 4 4
comparator trim codes          8 for all sixteen
fast staircase                 14 codes missing, no sample out of order
slow staircase                 16 codes missing, 1 sample out of order
============================== ===============================================

In fast mode the missing codes are 2, 6, 10 and so on up to 26, then 33, 37, 41,
49, 53, 57 and 61: one code in each group of four, next to a calibrated crossing,
with the code two above it read twice. The two interpolated thresholds above
each calibrated crossing sit more than half an LSB low. In slow mode level 54 read code 24,
the coarse and fine disagreement that earlier runs showed at level 55.

The power-up run (``make powerup``, ss_cold, no mismatch) was made once on the
converter with the slow-mode R_s six times the fast one, before the coarse
strobe moved to EQ's release. It took about 95 CPU-minutes. Released at the
published 2.5 us, the controller raised DONE after 98 cycles.

============================== ===============================================
Figure                         Power-up run at ss_cold, no mismatch, schematic
============================== ===============================================
calibration cycles             98
pair trim codes, crossing 0-15 13 12 12 10 12 12 10 6 6 6 4 2 3 3 1 1
comparator trim codes          9 for all sixteen
levels 0, 8, 16 ... 56 read    1 15 15 22 31 36 44 55
============================== ===============================================

Every one of the eight levels read wrong, level 8 by seven codes. The pair codes
span twelve steps without mismatch, so at ss_cold the search spends most of the
reach on systematic error.

