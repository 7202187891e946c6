Long runs
=========

Two transistor runs are too long for CI and run as make targets on the
configuration ``runs/longruns.toml``, which simulates the same cells and decks.

``make stair CORNER=tt`` calibrates the converter from a settled start with the
inputs at 0 V, runs a 64-level staircase at 160 MS/s, lowers SPEED, waits 1 us
and runs the staircase again at 40 MS/s, for two mismatch samples. It prints the
figures of the locked stair rows. One run simulates about 3.7 us of the whole
converter.

``make powerup`` ramps the supply in 100 ns, keeps RST_N low for the published
2.5 us, then calibrates and converts eight levels at ss_cold.

Results
-------

Neither run has been completed. A stair run at tt without mismatch, on a netlist
between two of the revisions of the folder described in doc/notes, was stopped
after 76 CPU minutes without reaching its end, so one stair run costs well over
an hour of CPU and six of them do not fit in CI. The first power-up run was
stopped in the earlier landing. No figure of either run is claimed anywhere in
the project.
