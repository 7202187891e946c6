Converter benches slower than the plan's estimate
=================================================

The plan estimated 2.25 s of CPU a clock cycle for the whole converter on
transistors. The first convert run took 27 CPU minutes for 83 cycles, about 20 s
a cycle: the kit's models cost about 6 ms an iteration for the 7,500 equations of
the core, and the clock edges, comparator regeneration and bridged logic edges
force 200 to 700 time points a cycle. A stair run (about 240 cycles, a third of
them at 40 MS/s) then needs over an hour, and the sign-off tool runs one bench
after another, so six stair runs, the 90 foldcal samples, convert and power could
not share CI's two hours.

Slower edges on the bridged logic (200 ps on the control nets, 1 ns on DOUT, which
is only read mid-cycle) and a 1 ns input step during hold did not shorten a convert
run measurably (29 CPU minutes, on a busier machine). The stair bench runs as
a make target for now (doc/runs.rst), and the power bench averages over eight
fast and four slow cycles after the operating point. Cutting the cost a cycle
(fewer internal nodes in the poly resistors, fewer devices in the mux) is still
to do.
