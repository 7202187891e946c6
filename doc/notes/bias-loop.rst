Bias: V/I loop start-up and replica drain voltage
=================================================

With no loop current the replica followers' sources float up to about 1.6 V. The
OTA's PMOS input pair then has no headroom and turns off, which is a stable zero
state: the start-up transient ended with NS at 0.09 V. A pull-down on the PMOS
mirror diode, enabled while NS is low and released by NS itself, now starts the
loop (start-up about 1.3 us after the supply ramp at tt).

The replicas first had their drains at VDD. The short native followers lose
gain at low drain-source voltage, and the th followers run at 0.3 to 0.4 V while
the replicas ran at 0.7 to 1.1 V. The replicas' gain was about 2.5 % higher, so
the string step was too large and the end crossings were 15 to 30 mV off. The
replica drains now sit on a node held about 0.28 V below VDD by twice the loop
current in a loop-poly resistor, which brought the end crossings within a few mV.

Start-up on NC, not NS
----------------------

Later the NS diode was cascoded from NC. With no loop current NC is low, the
cascode is off and NS floats, so NS could hold the start-up pull-down off. The th
and levels benches then settled their operating point with the bias in its zero
state (VB at 0.28 V and NS at 0.99 V at tt), and under the sign-off's simulator
settings the bias bench's supply ramp ran for over ten CPU minutes without
ending. The pull-down is now released by NC, which its own diode holds at zero
whenever the loop is off. The th operating point then converged and the bias
bench's ramp took about a minute again. The stall that was seen earlier with
450 uA strings is probably the same fault.

The NT line carries about 60 pF of 8/4 tail gates. With 10 uA into two units it
settled 2.3 us after the supply ramp at tt, past the published reset wait, and
it now takes 20 uA into four units (1.66 us for the slowest line at tt, bias
bench). At ss_cold the loop's own lines are the slowest (NU, NC and VB 2.5 to
2.9 us), so reset_wait stays open there.
