Strings and folders: settling within the hold
=============================================

Every track returns the follower gates to VB, so every hold the two strings must
move by half the held difference, through about 1 kohm of string and 1.5 to 2 pF
of pair gates, taps and wire, and the folder outputs must follow through R_L of
5 kohm. The first converter at tt with the outer dummies (convert bench, every
trim at 1000, schematic) read codes 7 to 58 for levels 0 to 63.

Three changes of the earlier landing stay in the design. The folder outputs are
shorted while TRK is high. The clock generator delays the fine strobe and the end
of the hold by about 0.6 ns, so the fine strobe comes 3.75 ns into a 4.24 ns hold
at tt. The strings carry 600 uA with segments of 4/0.75 um.

What the end crossings were missing
-----------------------------------

The levels bench read the end crossings (boundaries 2 and 62) about 9 mV from
their taps at the fine strobe, and this was taken for settling. It was mostly a
static gain error. The bias loop sets the string step from the reference span
through a loop resistor of 384 segments over the ratio of the hold gain to the
replica followers' gain, and that ratio had been set to 0.86. The levels bench
reads it as 0.88 at tt, so the step was 2.2 % short and a crossing sat further
out the further it was from mid-scale (8.2, 3.5, 0.6, 4.8 and 8.5 mV at
boundaries 2, 18, 34, 50 and 62). With the loop resistor at 4 x 81.8 um the same
bench reads 0.03, 0.35, 0.03, 0.18 and 0.23 mV, and string_crossing is met at tt.

The settling itself was measured in a step run outside the benches: ideal
follower gates stepped by 160 mV into the real followers, strings, bias cell,
folders and comparators at tt. The loaded string alone took about 3.5 ns to
bring the end crossing (boundary 2) within 5 mV. With twice the current on half
the resistance it took about 2.1 ns, and an ideal 150 ohm source in place of the
follower was no faster, so the strings' own RC sets the time, not the follower.

Drive strings
-------------

Doubling the string current in both modes would cost 2.2 mW in slow mode, where
the limit leaves 0.2 mW. Each string now has an unloaded drive string beside it,
with the same segments, its own cascoded 24-unit sink and its top on tap 0. It
drives every fourth tap of the loaded string through a 2/0.15 transmission gate.
In slow mode the gates open and the drive sink's cascode gate is grounded, so the
drive strings carry nothing. The links carry no current at rest, so the step is
the current times a segment in both modes. A drive tap has almost no load, and
even 3 kohm links give a 0.1 pF tap a 0.3 ns time constant. The step run with
100, 300, 600 and 3000 ohm links took 2.3 to 2.5 ns, nearly as fast as the
doubled string, and the cell as drawn took about 2.5 ns. The follower carries
1.2 mA in fast mode, and its output sits about 50 mV lower.

Two bias lines had to follow. NS now carries 96 sink gates (about 5 pF) inside
the V/I loop, and with its one-unit diode the phase margin fell to 56 deg at tt,
so the NS diode has three units (70.5 deg at tt). NC sat the sinks at 0.18 V of
drain, at the edge of triode, and a hold step that kicked NC by 10 mV changed the
string current by 1.8 % for several nanoseconds. The NC diode is now 1/6 (0.26 V
of drain) with 2 pF of decoupling, which leaves about 0.6 % in the same step run.

Folder outputs released late in the hold
----------------------------------------

In a step run outside the benches (ideal follower gates, real followers, strings,
bias, folders and comparators, tt), for an input at boundary 14 with the outputs
equalized during track only, folder 3's output was still 0.65 LSB from its final
value at the fine strobe while the taps were within 0.1 LSB. Every hold the
input sweeps from mid-scale, so each folder output swung through its folds and
carried the last swing into the decision, and codes read toward mid-scale.

The clock generator now keeps EQ high for about 1.9 ns into the hold (clkgen
bench, tt), until the strings have come within a few percent of their taps, and
releases the outputs about 1.86 ns before the fine strobe. Each output then
rises from zero difference towards its final value. With the release at about
1.7 ns and the coarse strobe as before, a working run of the convert bench at tt
read 9 wrong samples (40 in the last CI rehearsal).

Short runs of the core with a few consecutive levels (outside the benches, tt,
trims at 1000, signoff's simulator settings) were compared with a DC run of the
strings, folders and interpolator. A fit of each sample's comparator inputs at the
fine strobe to the DC curves gives the fraction the outputs have settled and the
input the comparators see. The outputs reach only about 60 % of their DC values
at the strobe, so the folder and interpolator settle with about 2 ns together,
and whatever still moves after the release shows as a shift of the crossings.
Two such shifts remain:

- Levels 10 to 20 LSB from mid-scale read 0.2 to 0.4 LSB toward mid-scale. The
  VB switches put about 40 fC on each follower gate when TRKE falls, which lifts
  both gates about 0.21 V into every hold. The taps' common mode then rises by
  about 0.16 V, and the string segments carry the current that charges the pair
  gates and the sinks below them, so the taps come in late.
- Levels near the ends read 0.1 to 0.4 LSB away from mid-scale, as if the taps'
  difference overshot by 1 to 2 %. Its cause is not found.

Tried and not kept (convert bench at tt unless said otherwise):

- Cascodes between the pair drains and the outputs, with the bleeds below them
  (LVT 10/0.15, gates from one NL unit into two stacked diodes). They took about
  230 fF off each output and the outputs reached about 70 % at the strobe, but
  they followed the end overshoot more closely: 20 to 30 wrong samples for every
  release time tried.
- Release times from 1.3 to 2.4 ns into the hold, with either coarse strobe: 8 to
  22.
- Drive-string links four times wider: 24. Three times the decoupling on NC: 9.

The coarse comparators sit on string taps, and their reset kicked the taps' common
mode by about 15 mV 0.7 ns before the fine strobe. Their strobe now rises about
0.95 ns into the hold and falls about 0.9 ns after the fine strobe, in the track.
With the release at 1.9 ns the convert bench read 7 wrong samples (levels 1, 5,
18, 37, 41, 45 and 62).

Pedestal compensation
---------------------

Two MIM capacitors of about 27 fF in the th cell take a matching charge off the
shorted plates when a copy of TRK delayed by two inverters falls. The plates are
shorted in hold, so this charge moves only the common mode, and the held
difference keeps its gain. VB is raised by 0.16 V (twelve level segments instead
of ten) so that the gates keep their hold level. In the short core runs the gates
then rose 35 mV into the hold instead of 0.21 V, and the lag of the middle levels
went. The string step then came out about 1 % short of the hold gain (end
crossings 3.4 mV off at tt in the levels bench), and the loop resistor is now
4 x 81.0 um (0.83 mV). The convert bench at tt read 4 wrong samples (levels 1, 5,
40 and 62). With 80.6 um it read 2 (levels 1 and 62) but the end crossings sat
2.8 mV off, and with 81.4 um 5. Two outer segments of the wrap-around chain 30 %
longer, to move boundaries 1 and 63 outward, gave 3 and 4 with 80.6 and 81.0 um and
were not kept.

In the levels bench VB reads 1.14 V and the gates sit about 70 mV below it in
hold, so some charge now flows out of VB at every track; its PMOS follower cannot
source it, and its 10 uA source does. The compensation has not been studied at
the corners beyond the th, levels and bias benches of the CI run. There the end
crossings sat 3.74 mV off at ss_cold (0.72 mV before), so string_crossing is now
missed at ss_cold as well as at ff_hot (11.1 mV): the loop's fixed ratio of hold
gain to replica gain no longer holds there.
