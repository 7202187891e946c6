Long runs
=========

Two transistor runs are too long for CI and run as make targets on the
configuration ``runs/longruns.toml``, which simulates the same cells and decks.

``make stair CORNER=tt`` calibrates the converter from a settled start with the
inputs at 0 V, runs a 64-level staircase at 160 MS/s, lowers SPEED, waits 400 ns
and runs the staircase again at 40 MS/s, for two mismatch samples. It prints the
figures of the locked stair rows. One run simulates about 3.1 us of the whole
converter, which took more than an hour of CPU here.

``make powerup`` ramps the supply in 100 ns, keeps RST_N low for the published
2.5 us, then calibrates and converts eight levels at ss_cold.

Results
-------

Neither run was completed before this landing. The first stair runs at all
three corners were stopped after about 25 CPU minutes each, when it was clear
that six of them would not fit in CI's time, and the first power-up run was
stopped with them. No figure of either run is claimed anywhere in the project.
