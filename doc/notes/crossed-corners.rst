Crossed corners
===============

The locked corners pair slow transistors with the low supply and the cold end, and
fast ones with the high supply and the hot end. Each block's shortest bench was run
once more where the specification's ranges cross: slow transistors at -40 C with
1.98 V, fast ones at 125 C with 1.62 V, and the passives' corner against the
transistors' (resistors and capacitors low with ss at 1.62 V and -40 C, high with
ff at 1.98 V and 125 C). The configuration is ``runs/crossed.toml``, outside CI,
one run a bench and corner without mismatch (``signoff sim runs/crossed.toml BENCH
--corner NAME --samples 0``). Every figure is from the schematic.

====================== =========== =========== =========== =========== ==========
Row                    ss_cold_hv  ff_hot_lv   ss_rc_low   ff_rc_high  Limit
====================== =========== =========== =========== =========== ==========
hold_time              4.38 ns     4.37 ns     4.40 ns     4.47 ns     3.9 to 5.0
track_time             1.88 ns     1.88 ns     1.85 ns     1.78 ns     >= 1.2
settling_window        2.08 ns     2.39 ns     2.16 ns     2.15 ns     >= 1.8
settling_window_slow   8.89 ns     10.03 ns    9.30 ns     8.94 ns     >= 7.2
decision_margin        0.61 ns     0.43 ns     0.25 ns     0.73 ns     >= 0
decision_margin_slow   0.55 ns     0.45 ns     -0.20 ns    0.38 ns     >= 0
bias_stability         64.1 deg    71.3 deg    66.8 deg    68.8 deg    >= 60
reset_wait             1659 ns     1787 ns     1889 ns     1884 ns     <= 2500
speed_wait             476 ns      675 ns      578 ns      591 ns      <= 1000
hold_linearity         0.46 mV     no result   1.96 mV     2.15 mV     <= 3
hold_settling          0.47 mV     no result   2.15 mV     4.50 mV     <= 3
string_crossing        8.40 mV     22.89 mV    15.18 mV    0.81 mV     <= 3
pair_headroom          0.241 V     0.509 V     0.231 V     0.545 V     >= 0.2
hold_history           0.02 mV     0.04 mV     0.09 mV     0.06 mV     <= 3
mux_off_input          0.003 mV    0.006 mV    0.003 mV    0.003 mV    <= 1
mux_overload_input     0.003 mV    0.019 mV    0.003 mV    0.002 mV    <= 1
trim_range             19.5 mV     lost        20.2 mV     lost        >= 17
trim_step              3.37 mV     lost        3.72 mV     lost        <= 2.5
interp_slow_fold       0.931       0.933       0.931       0.933       >= 0.9
====================== =========== =========== =========== =========== ==========

"Lost" means the trim bench did not find every crossing in fast mode, as at
ff_hot. The comparator bench without mismatch left 0.04 to 0.15 LSB after its
trim at these corners.

The th bench did not finish at ff_hot_lv: ngspice was stopped at the sign-off
tool's 30-minute time-out, where it takes about 5 minutes at the locked corners.
The cause is not found; the bias bench stalled in the same way at ss_cold and
ff_hot until it ran in pieces. Two rows that are met at the locked corners miss
here, and both stay open in signoff/pending with the th run. The decision margin in slow mode is -0.20 ns at ss with the
passives low: the hold ends on a poly RC delay, which is shortest with low
resistance and capacitance, while the comparator regenerates slowest with slow
transistors at 1.62 V and -40 C. That decision delay has since got more poly in
slow mode (clock generator, coarse strobe in slow mode), and the clkgen bench at
ss_rc_low then read 0.54 ns. The held level settles to 4.50 mV at ff with the
passives high, where the strings' poly is at its highest resistance. The rows that
miss at the locked corners as well (string_crossing, trim_range, trim_step) miss
here too, for the reasons given in the pending list.

Second run
----------

The same benches were run again at the four crossed corners on the landing that
moved the coarse strobe to EQ's release, lengthened the slow-mode decision delay,
made the plates stop tracking after the VB switches and set the loop resistor
again (one run a bench and corner, no mismatch, schematic).

====================== =========== =========== =========== =========== ==========
Row                    ss_cold_hv  ff_hot_lv   ss_rc_low   ff_rc_high  Limit
====================== =========== =========== =========== =========== ==========
hold_time              4.46 ns     4.42 ns     4.50 ns     4.54 ns     3.9 to 5.0
track_time             1.79 ns     1.83 ns     1.75 ns     1.71 ns     >= 1.2
settling_window        2.04 ns     2.36 ns     2.13 ns     2.14 ns     >= 1.8
settling_window_slow   8.83 ns     9.99 ns     9.24 ns     8.91 ns     >= 7.2
decision_margin        0.70 ns     0.49 ns     0.44 ns     0.21 ns     >= 0
decision_margin_slow   1.53 ns     1.39 ns     0.54 ns     1.64 ns     >= 0
bias_stability         64.0 deg    71.3 deg    66.7 deg    no result   >= 60
reset_wait             1661 ns     1789 ns     1890 ns     no result   <= 2500
speed_wait             477 ns      676 ns      578 ns      no result   <= 1000
hold_linearity         0.60 mV     3.84 mV     2.60 mV     2.19 mV     <= 3
hold_settling          0.76 mV     5.39 mV     1.91 mV     5.75 mV     <= 3
string_crossing        7.16 mV     3.84 mV     12.35 mV    6.41 mV     <= 3
pair_headroom          0.266 V     0.445 V     0.239 V     0.500 V     >= 0.2
hold_history           0.01 mV     0.05 mV     0.13 mV     0.05 mV     <= 3
mux_off_input          0.003 mV    0.005 mV    0.003 mV    0.004 mV    <= 1
mux_overload_input     0.003 mV    0.019 mV    0.003 mV    0.003 mV    <= 1
trim_range             24.3 mV     lost        26.6 mV     lost        >= 17
trim_step              5.25 mV     lost        5.35 mV     lost        <= 2.5
interp_slow_fold       0.931       0.933       0.931       0.933       >= 0.9
====================== =========== =========== =========== =========== ==========

The slow-mode decision margin is met at every crossed corner now. The th bench
finished at ff_hot_lv this time, and there the held level misses both hold rows
(3.84 mV of linearity, 5.39 mV of settling), as the settling does at ff_rc_high
(5.75 mV, 4.50 mV in the first run). The bias bench did not finish at ff_rc_high
within the sign-off tool's 30 minutes, where it took about 5 minutes at ff_hot
in CI and finished in the first run, so that corner has no bias figures. The
largest trim step is now the slow-mode one, with R_s six times longer there. The
comparator bench without mismatch left 0.03 to 0.15 LSB after its trim.
