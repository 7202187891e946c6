Clock generator: settling window from one delay
===============================================

The folder outputs were released by a chain started at the rising clock edge and
the fine comparators strobed by another started at the falling edge, so the window
between them shrank wherever the chains slowed down (1.86 ns at tt, 1.27 ns at
ss_cold). Both edges now come from one short delay: KA is CK delayed through poly
and gate capacitance, its rise releases EQ and its fall raises STBF, so the window is the clock's
high phase at every corner (3.26 to 3.39 ns at 160 MS/s and about 12.6 ns at
40 MS/s, clkgen bench, schematic, no mismatch).

What we tried first
-------------------

A delay line of six poly RC stages, two for the release and four for the window,
each a long-channel inverter driving about 40 kohm onto the next gate, with a TG
shorting 3 R in fast mode. In a trial deck of the clock generator alone with
capacitor loads, one pair of stages took 1.43 ns at ff_hot and 2.46 ns at ss_cold,
a ratio of 1.7, no better than an inverter chain. The long-channel inverters and
the TG, which sits near mid-rail while the slow inverter output crosses, made up
most of each stage, and for the same reason slow mode came out only 2.5 to 3.4
times longer instead of 4. The line also drew 604 uW at tt in fast mode against
498 uW for the old generator in the same deck. A single RC stage with its node
not settled inside half a period cannot give more than a quarter period, so the
window could not be one long stage either.

Strobe pulse ending with the hold
---------------------------------

A first version of the new generator dropped STBF at the end of the hold. At
ss_cold a comparator fed with 1 mV had not resolved by then and latched whatever
the reset edge left, in the clkgen bench at ss_cold. STBF now stays high until the
next rising edge, while EQ already shorts the comparator inputs, and the hold ends
on a separate decision delay of mostly poly RC.

Folder outputs released too early
---------------------------------

With EQ released by KA itself, about 0.2 ns into the hold, a convert run at tt read
61 of 68 levels wrong, every one toward mid-scale (level 0 as 4, level 63 as 60),
against 21 in the converter before the change. Without the comparators' gate
switches it still read 56, and with 600 uA strings as well 54, so neither the
comparators' input capacitance nor the strings' current was the cause. Released
while the strings still swing from mid-scale, the folder outputs carry the folds
that the input sweeps on the way into the decision, as the earlier generator had
found at 1.3 ns and less (doc/notes, converter at typical with every trim at 1000:
attempts). EQ is now released by KE, KA delayed by a poly RC stage of its own: about
1.2 ns into the hold at tt, 1.7 ns at ss_cold and 1.0 ns at ff_hot. The window to
the strobe is the high phase less that delay, 2.23 / 1.88 / 2.35 ns at 160 MS/s and
9.45 / 8.15 / 9.84 ns at 40 MS/s (clkgen bench at tt / ss_cold / ff_hot,
schematic). With 95 kohm in that stage the window at ss_cold was 1.73 ns and with
82 kohm 1.78 ns, under the 1.8 ns row, so it has 75 kohm.
