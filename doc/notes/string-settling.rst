Strings and folders: settling within the hold
=============================================

Every track returns the follower gates to VB, so every hold the two strings must
move by half the held difference, through about 1 kohm of string and 1.5 to 2 pF
of pair gates, taps and wire, and the folder outputs must follow through R_L of
5 kohm. The first converter at tt with the outer dummies (convert bench, every
trim at 1000, schematic) read codes 7 to 58 for levels 0 to 63: the end crossings
were still far from their final values when the fine comparators strobed, and
each folder output still carried part of the pull it got while its taps moved.

Three changes stay in the design:

* The folder outputs are shorted while TRK is high, so each hold starts them from
  zero difference and a crossing no longer depends on the output's history.
* The clock generator delays the fine strobe and the end of the hold by about
  0.6 ns through one chain of long-channel inverters. The hold is 4.2 ns of the
  6.25 ns period at tt (4.9 ns at ss_cold, where the track keeps 1.4 ns), and the
  decision window before tracking resumes keeps about 0.5 ns.
* The strings carry 600 uA instead of 450 uA, with segments of 4/0.75 um so the
  step stays. This did not move the end crossings' error at the strobe in the
  levels bench (9.1 mV at boundary 2 either way) and costs 0.6 mW in both modes.
  It stays because with 450 uA and the cascoded loop sinks the bias bench's
  start-up transient ran for over ten CPU minutes at tt and ss_cold without
  ending, against a minute at 600 uA. The cause is not found yet.

Two more were tried in convert runs at tt and taken out again:

* Pairs of 20/0.35 instead of 40/0.35 halve the pairs' share of the string load
  and brought the convert bench to 13 to 18 wrong samples of 68, all at the ends
  of the range. A DC run showed why they cannot stay: in stronger inversion the
  neighbours' tails halve the folder gain (8 against 15 mV an LSB at the folder
  output) and stretch the trim step to about 7 mV in the trim bench.
* Half-length bleeds halve the folder output capacitance but lift the output
  common mode by 160 mV and cost a tenth of the gain.

What remains is open. The levels bench (real clock generator and real loads,
tt) reads the end crossings (boundaries 2 and 62) about 9 mV from their taps at
the fine strobe, against 0.7 mV at the middle. A step test of the strings from an
ideal 200 ohm source gives a time constant near 0.8 ns at the far taps. The
strings need to be about twice as fast, or the followers' outputs must not
return to the track level every cycle.
