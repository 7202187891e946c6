Comparator: the previous decision biased the next one
=====================================================

The first comparator drove its NAND SR latch straight from the StrongARM outputs.
A DC sweep put its offset between -2 and 0 mV, but a slow ramp read +8.9 mV and a
1 mV input after a negative decision came out negative. The latch's input
capacitance depends on the state it holds (the series NMOS below each input is on
or off), so the StrongARM outputs were loaded unequally in favour of the last
decision.

Fix: an inverter on each StrongARM output, whose load does not depend on the
latch, and a NOR SR latch behind them. The offset without mismatch is now 0.02 mV
and the decision time 413 ps for 1 mV at tt.
